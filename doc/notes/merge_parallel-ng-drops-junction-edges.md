# Merged extraction: fingers merged with ng lost drain capacitance

Seen: with the drawn trim DAC extracted, one whole-circuit transient at tt took 11 min 18 s
against 6 min with the DAC's schematic, and kick_step 60 s against 12.6 s. Magic extracts every
finger as a transistor of its own: 880 in the DAC and 504 in the chain, against 141 and about 120
in their schematics. scripts/merge_parallel.py joins the fingers of one model, length and finger
width between the same four nets into one device, and keeps every capacitor.

First cut: each group became one device with ng fingers and the summed junction areas and
perimeters, as the schematic writes a device. chain_ac at ss_85C_1v08 then gave 27.09 MHz against
25.18 MHz on the unmerged netlist, with the gain unchanged.

Cause: when a drain area is given, the kit's model wrapper passes it to PSP without any change
for ng. A plain ngspice deck (four 1u/0.3u fingers against one ng = 4 device with the summed
areas, tt, 0.6 V on the drain) gave the same current and intrinsic capacitances but 10 % less
drain capacitance for the merged device. Raising its drain perimeter by 4 um did not make up the
difference.

Fix: a group becomes m copies of its mean finger, which simulates exactly as the separate
fingers: chain_ac gave 25.179 MHz both ways, and kick_step's figures agree within 0.1 %. The
exception is the DAC's long units (l of 10 um or more), which stay ng fingers. m draws one width
error for all copies, and at 0.3 um the kit's 4 nm width mismatch counts as much as the threshold
mismatch, so m would make an element's mismatch about 2.5 times too large. With ng they keep the
schematic's mismatch, and the junction edge they lose is about a femtofarad against the 50 to
100 fF of their drain lanes. The merged whole transient at tt took 4 min 5 s (build/sim-m-whole,
chain and DAC extracted).
