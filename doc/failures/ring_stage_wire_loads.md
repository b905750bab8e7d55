# The ring stage's own wire loads pushed K over 18 at ss_1v62_m40

**Seen in** ring_vernier (signoff sim) after the ring stage and the counter flip-flop got their estimated wire loads, with no change of device size. tau went from 159.2 to 165.8 ps at tt_1v80_27 and from 243.2 to 254.0 ps at ss_1v62_m40, so K rose from 15.76 to 16.42 and from 17.72 to 18.51, over the row's 18.

**Cause.** Each phase line now carries 0.5 fF of output wiring in the driving stage and 0.25 fF of input wiring in the next, on top of the 2 fF line in the ring netlist. At about 9 ps a femtofarad this is a 4 to 5% slower ring, and the slow cold corner had only 1.6% of margin left. The estimates sit at the low end of 0.1 to 0.2 fF/um, so a drawn stage will not be lighter.

**Fix.** None in the wire estimates. The ring must get faster at ss_1v62_m40 (wider stage devices or headers), or the Vernier step longer, by at least 3% to bring K back under 18.

At tt_1v80_27 the bench also reported cnt_ok 0 and a failed tick measurement, although the counter read 15 for 15 PH0 rises. The bench takes the rise count as a product of a mean and a length, which is not an exact integer, so the tick loop runs one period too far and the comparison with the count fails. With the count rounded (a scratch copy of the deck) the same run gave cnt_ok 1 and a tick spread of 0.75 ps.
