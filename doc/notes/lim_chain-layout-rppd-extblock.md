# lim_chain layout: Magic's rppd bars were no devices in LVS

Seen: with the divider of rssi_det_att drawn from Magic's rppd generator, LVS of lim_chain found
no rppd in the layout and left the divider taps tp and tn unmatched.

Cause: Magic writes rppd to GDS without the EXTBlock marker (111/0), and without it the bar is
plain poly to the extraction that signoff runs on the GDS.

Fix: the script writes the generated bar to GDS, layout/rppd_extblock.py copies the bar's pSD
onto EXTBlock, and Magic reads the bar back with `gds readonly true`, which keeps its layers in
every GDS written from lim_chain. The bars are straight (b = 0 on the schematic, three, four and
three bars of 46 um in series), and LVS merges the series bars into RA1, RB and RA2.
