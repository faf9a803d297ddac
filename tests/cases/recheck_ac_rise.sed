# A deliberate test bug (tests/recheck.test, recheck-boot-bw-rise): the ac bench's deck edited to read the
# track bandwidth at the rising crossing of -3 dB instead of the falling one. It breaks the bw row: the
# response falls through -3 dB and does not rise through it, so ngspice finds no such point.
s/^meas ac bw when gain=-3 fall=1$/meas ac bw when gain=-3 rise=1/
