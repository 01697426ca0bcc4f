# bias: off current from NMOS with vdd on the drain

Seen (design estimate, checked by a device run at ff 1.32 V 85 C): an off sg13_lv_nmos with
vdd on its drain leaks 12 nA/um at L = 1 um (1.9 nA/um at 0.13 um, 5 nA/um at 4 um). The first
power-down scheme pulled the loop PMOS gates to vdd, which put vdd on the 32 um MN2 drain
(~380 nA, source degeneration by R1 only brings it to ~150 nA) and on the VCMI follower's drain.

Fix: the loops, their copies and the follower run from header PMOS switches (vdl, vdf) that
en cuts; PMOS output mirrors keep their gate switch to vdd (long-L PMOS leak 0.1 nA/um).
Result: i_off_na = 44 nA at fast (startup bench), 9 nA at tt, 0.3 nA at slow.
