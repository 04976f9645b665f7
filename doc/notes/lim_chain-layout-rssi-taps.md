# lim_chain layout: the drawn rssi detectors took the chain below 25 MHz

Seen: the first drawing of the rssi detectors passed DRC and LVS, but the extracted chain
(`signoff run signoff/lim_chain.toml`, C only) gave 24.97 MHz at ss_85C_1v08 against 25 MHz.
Each stage output had gained 10 to 12 fF of wiring and the chain input 18 to 20 fF, against
Magic's extraction of the chain before the detectors.

Cause: each detector was a pair tier and a tail tier on top of its stage's tail tier, so the op
and on tracks ran on through the tail tier to reach the detector's gate buses. The detectors'
own tracks (sa, sb, isum) were added right of the stage's tracks, which moved the blocks 2.4 um
further from the channel and lengthened every op and on strap and gate bus of the stage.

Fix: the detectors' tracks lie left of the stage's, so the stage's straps keep their length.
The pair tier of each stage's detector sits at the foot of its column, below the bleed tier
where the op and on tracks begin, and its tails sit above the stage's tail tier on the stage's
own reference track. In stage 1's column the input detector's pairs, the divider and the
attenuated detector's pairs sit between the pair tier and the tail tier, where the ip and in
tracks end. The two gate buses of a pair tier are one slot apart. The added wiring is then 3.8
to 4.7 fF on each stage output and 7.2 to 7.5 fF on each chain input, which carries two taps:
the input detector's pairs (5.8 fF on ip, 5.0 fF on in) and the divider's ends (1.4 and 2.5 fF,
from Magic's extraction with and without the divider's end straps). The extracted chain gives
26.87 MHz at ss_85C_1v08 and 27.37 MHz at ff_85C_1v32 (signoff sim chain_ac).
