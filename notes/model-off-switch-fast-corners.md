# Model of the selector's common node at the fast corners

## Failure

Before the selector search, the model's off-switch term was checked against a
two-tone transistor deck of the input selector's common node alone
(benches/selector_node.sp, the design of commit a3490ad, schematic
selectors, schematic att_core). The model read high by 1.13 dB at fast_hot
and 1.16 dB at fast_hot_low, against 0.42 to 0.56 dB at tt, slow_cold and
slow_hot. At the fast corners the off switches set the node's IIP3, so the
gap belongs to their term.

## Cause

Not isolated. The off switches' charge is fitted at zero bias within
+-0.3 V and their subthreshold current within +-60 mV, while the node swings
about +-0.18 V per tone. At 85 C the fast corner's subthreshold current rises
more steeply than its fit over that swing. This is an estimate and was not
checked with a separate deck.

## Fix

The search does not trust the model's absolute figures. Each corner's model
figure is moved onto the extracted macro's figure for the design before the
search (IIP3, return loss and through loss), so the search ranks designs by
the predicted extracted figure, and the 1.1 dB at the fast corners is taken
out by the offset. The best design was then confirmed on the transistors.
