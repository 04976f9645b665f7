# sar_cal flow: the ORFS LVS target runs no comparison on ihp-sg13g2

Seen: `make lvs` in the installed ORFS, on the routed sar_cal, exits 0 and writes only the
line `LVS not supported on this platform` into 6_lvs.lvsdb. The platform's configuration leaves
KLAYOUT_LVS_FILE unset. With KLAYOUT_LVS_FILE set to the platform's own lvs/sg13g2.lvs, the
target fails in KLayout 0.30.8 with `'source': No layout loaded - no default layout` at line 57
of the rule deck, because the Makefile passes in_gds, cdl_file and report_file while the deck
reads other variable names.

Cause: the stock flow's LVS target and the platform's rule deck do not match as installed.

Fix: none in the project. LVS of the logic stays out of the flow bench, and the target's exit
status is never read as a pass. The routed logic is judged by the detailed router's violation
count, the slack at the slow and fast views and the electrical checks of its own timing
sessions.
