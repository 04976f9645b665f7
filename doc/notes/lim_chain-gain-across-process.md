# lim_chain: gain spread of 12 dB over the corners

Seen: chain_ac on the extracted chain, centred (trim DAC at code 64, input at op = on), gave
53.32 dB at ss_0C_1v08 and 41.25 dB at ff_85C_1v32 (`signoff sim signoff/siatrim.toml chain_ac`,
all five corners).

Cause: each load carried the pair current less a bleed of about 60 % of it, and tail and bleed
came from separate mirror chains (the tail a PMOS copy of the NMOS-mirrored ibp, the bleed an
NMOS copy of the PMOS-mirrored ibn). At ss_0C_1v08 the tail ran near the edge of saturation and
lost current while the bleed gained, so the load current fell by about a fifth and the gain of
every stage rose. The bleed's mirror also set its ratio by unequal finger widths (1u in the
reference, 1.5u to 2.85u in the bleeds), whose narrow-width effect moves with process. Stages
2 to 6 ran the pair at L = 0.3u and the loads at 0.5u, so gm/ID did not cancel in the ratio.

Fix: in every stage two fingers of the pair's own device (M3A on ip, M3B on in) share the tail
with the pair and carry a fixed part of it into the bleed reference MNR. The bleeds are whole
fingers of MNR's device (1.5u/2u): 3 to 2 in stages 2 to 6, 9 to 3 in stage 1. Pair and loads
share one finger (2.4u/0.3u in stages 2 to 6: five a side in the pair, two in each load), so
the gain is I(pair)/I(load) = 5/2 there whatever the tail does. The stage 2-6 tails went to
48u/1u from an 8u/1u reference for headroom. lim_bias lost its six ibn lines.

## Attempts

The first attempt (schematic without the estimated wire loads, `signoff sim ... chain_ac
chain_op --schematic`, five corners) kept unequal fingers: share fingers of 3u/0.3u against
loads of 2.4u/0.3u, MNR 2.5u ng2 against bleeds of 3u ng2 (stage 1: 2u ng2 against 5.7u ng2),
tails 24u/1u. It missed two aims.

| figure | ss_0C_1v08 | ff_85C_1v32 | aim |
|---|---|---|---|
| gain (dB) | 50.23 | 44.61 | 43 to 49 |
| headroom (mV) | 22.9 | 140.1 | at least 30 |

Stage 1's bleed came out 3.48 times its share at ss_0C_1v08 and 2.95 times at ff_85C_1v32
against a drawn 2.85, from the unequal fingers. The loads at L = 0.3u raised the output common
mode of stages 2 to 6 by about 30 mV, so their tails kept 0.16 V across them at ss_0C_1v08.

The second attempt (equal fingers of 1u/2u in the NMOS mirrors, tails 48u/1u) held the gain at
44.10 to 46.29 dB and the headroom at 35.5 mV on the schematic. Drawn, it failed DRC (V2.c1 and
M3.b: three straps on a 1u-wide row), and the stage 2-6 tails in 2u fingers widened the chain to
311.6 um. Extracted (`signoff run signoff/lim_chain.toml`), the bandwidth was 27.77 MHz at
ss_85C_1v08 against the 28 MHz aim. Bleed fingers of 1.5u pass DRC, and tails in 4u fingers
bring the chain back to 216.8 um (28.16 MHz). One load device a well with its source strips
outside, in place of ABBA across three wells, gave 28.78 MHz in stages 2 to 6.

With stage 1's bleed at 8 to 3 (6.4 uA left in each load) the chain's gain was 45.15 to 47.48 dB,
and the project's filter_memory row at ss_85C_1v08 (`signoff sim ... filter_memory`) fell to a
margin of 4.71 mV against its 6 mV: the chain put 34.1 mV on the comparator for 0.8 step where
the old 48.3 dB had given more. Stage 1's bleed at 9 to 3 (5.6 uA in each load, the loads 22u
for the pair's current density) raised the gain by 1.15 dB and the margin to 6.13 mV (39.2 mV
from the chain), and the bandwidth at ss_85C_1v08 fell to 28.30 MHz.

The trim step is 0.2217 mV at ss_85C_1v08 (0.2213 mV before), 0.4 uV short of keeping the old
margin. The share fingers of stage 1 draw 0.1 % more than their 2/26 of the tail because their
drains sit at MNR's gate, below the outputs, so gm1 fell from 284.32 to 283.99 uS there. The
span rose by the same ratio (10.884 mV against 10.875 mV at ff_0C_1v32), so a step of the tail
that restores the one takes the other. It is left at that.

## Result

Extracted, centred, five corners (`signoff sim signoff/siatrim.toml chain_ac chain_op trim`;
power at tt_27C_1v20): gain 46.23 to 48.64 dB (spread 2.40 dB), bandwidth at least 28.30 MHz
(ss_85C_1v08), headroom 36.8 mV (ss_0C_1v08, stage 3's tail), trim step 0.2217 mV at most,
trim span 10.884 mV at least, filter_memory margin 6.13 mV, power 184.6 uW.
