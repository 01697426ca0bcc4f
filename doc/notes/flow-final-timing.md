# Reading timing from the final database

Seen, while writing flow/final_sta.tcl against this machine's OpenROAD (OpenSTA 3.1):

1. `report_worst_slack -corner slow` stops with STA-0562 (not a known flag). This OpenSTA has
   scenes in place of corners: define_corners makes scenes named slow and fast, and
   report_checks and find_timing_paths take `-scenes`. Fix: the worst slack of each corner is
   the slack of the first path of `find_timing_paths -scenes CORNER -path_delay max|min
   -sort_by_slack`, which takes every check (setup, recovery, the bounded paths; hold, removal).
   Its slack and arrival come in seconds, not ns.

2. openroad crashed (signal 11) on a path end kept from before `unset_timing_derate` and used
   after it: the timer's path objects do not outlive a change of constraints. Fix: the script
   keeps the names of the launch clock pin and the endpoint, and finds the path again by name.

What the derate measurement then showed on the first routed run: every worst register path's
arrival (launch clock and data) came to 1.0500 times its value with no derate at the late
corner of the check and 0.9500 at the early one, and its capture clock delay to the opposite
factor, at slow and at fast: the SDC's set_timing_derate (cells and nets, clock and data)
carried through every step of the flow, since the flow writes its SDC at each step with the
derate in it (6_final.sdc).
