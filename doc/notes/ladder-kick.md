# Ladder kick on a code change

## Failure

The first track figure at tt was 4.4 LSB although va never left the tracked level by more than
1.8 LSB. Each code change switches the tap selection, and the switch charge kicks L0 up by about
40 mV and L31 down by as much for about 1 us. The track measurement read the instantaneous L0
and L31, so the kick showed as a tracking error.

## Fix

The track measurement takes the ladder's static levels, the medians of L0 and L31 over the
window, as the levels that REQ and DIR stand for. The kick itself is over within 2 us of the code
change, and the synchronisers sample the comparators one clock period (10 us) after it, so no
decision is taken on a kicked tap.
