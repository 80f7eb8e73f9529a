Attempts at missed limits
=========================

Each design attempt at a missed figure is recorded here with what was changed and the figure before and
after, so that the attempts at a row can be counted.

Untrimmed output offset (stretch)
---------------------------------

The untrimmed 3-sigma differential output offset in the high range is 12.7 mV at tt over 30 fixed-seed
samples (offset bench), against the specification's stretch figure of 10 mV. No design attempt has been
made at it yet.
