# The sequencer's first runs through the stock flow

Three stops on the way to a routed sequencer (flow/run.py, ihp-sg13g2, one thread).

1. Seen: synthesis stopped at once with "Unrecognized HDL frontend: slang". Cause: in
   flow/config.mk a comment followed the value on the same line, and make keeps the spaces
   before a comment in the value ("slang   "). Fix: comments on lines of their own.

2. Seen: synthesis ran with "Setting clock period to 0" (abc given no delay target). Cause: the
   flow takes the period for abc from a line `set clk_period X` or a literal `-period X` in the
   SDC; flow/constraint.sdc had `-period $period`. Fix: the SDC names it `clk_period`; the next
   run gave abc 390625 ps.

3. Seen: the power grid stopped with PDN-0185, "Insufficient width (46.08 um) to add straps on
   layer TopMetal1", at a utilisation of 25 % (about 20 cells, 550 um^2). Cause: the platform's
   grid puts 2.2 um TopMetal1 and TopMetal2 straps at an offset of 13.6 um and a pitch of
   75.6 um, which a 46 um core cannot hold. Fix: DIE_AREA 115 um square with an 80 um core
   inside the platform's 17.5 um margin (about 10 % used); the rest of the flow ran through.

Also met while writing the constraints: with set_max_delay alone on en and bias_ok, OpenSTA's
check_setup reported both inputs without an input delay, bias_en without an output delay, and
two unconstrained endpoints (ok_s1's D and bias_en). Fix: an input delay of 0 on each names clk
as its clock, with the 20 ns bound replacing the setup relation and no hold check; bias_en gets
an output delay. check_setup is then empty, and flow/run.py fails if it is not.

Run time of the whole script (flow/run.py: synthesis to the final report, then the final
timing), one thread on this machine: 65.6 s and 51.0 s in two runs of the same sources; the
detailed router and CTS take most of it. Each run writes its own to run_time.txt beside the
flow's folders.
