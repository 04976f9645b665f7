# lim_chain layout: extracted bandwidth 18.5 MHz from long parallel output wires

Seen: the first drawn chain passed DRC and LVS, but its row on the extracted netlist (lim_chain_ac,
C only) gave 18.5 MHz at ss_85C_1v08 against 25 MHz. Magic found 723 fF of wiring. Each node
between stages carried about 50 fF, of which 21 fF was coupling between the two outputs of a
stage, which a differential signal sees twice.

Cause: every Metal4 track ran the full height of the chain (about 37 um), with the op and on
tracks side by side at 0.35 um, and the next stage's ip and in tracks likewise. The Metal5 links
between stages ran 0.3 um apart, and the op and on straps and the ip and in gate buses were
neighbours in every row. Magic's sidewall coupling on Metal4 is about 0.14 fF/um at that spacing.

Fix: each track now runs only between its own lowest and highest connection, at a pitch of
0.8 um, in the order vss ip vdd in ibp on cs op ibn, so that no two signal tracks of one pair are
neighbours. A common-source or supply strap lies between the op and on straps of each row, and
the cs bus between the ip and in buses. The links run below and above the receiving stage's pair
tier, about 6 um apart. After the fix (`signoff run signoff/lim_chain.toml`, extracted, C only),
the wiring is 476 fF and the output coupling 2.8 fF a stage. Bandwidth is 25.2 MHz at
ss_85C_1v08 and gain 41.9 dB at ff_85C_1v32. The rest of each output node's wiring is mostly the
load wells, about 10 fF to vss.

With the segmented trim DAC and the filtered cmp_sa as neighbours (a later run of the same
configuration), the row gave 27.2 MHz least (ss_0C_1v08) and 40.8 dB least (ff_85C_1v32).
