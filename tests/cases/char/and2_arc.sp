* second deck: dcvs_and2_1, arc A to Q at 0.15 ns and 8 fF, tt, 1.80 V, 25 C
* A rises with B held high; the ramp runs 0.25 ns from 0 to 1.8 V, so its
* 20 % to 80 % time is 0.15 ns
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 25
VPWR vpwr 0 1.8
VA  a  0 PWL(0 0 2n 0 2.25n 1.8)
VAN an 0 PWL(0 1.8 2n 1.8 2.25n 0)
VB  b  0 1.8
VBN bn 0 0
XDUT a an b bn 0 0 vpwr vpwr q qn dcvs_and2_1
CQ  q  0 8f
CQN qn 0 8f
.tran 1p 5n
.meas tran delay_rise trig v(a) val=0.9 rise=1 targ v(q) val=0.9 rise=1
.meas tran slew_rise trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1
* supply charge of the event, and the supply current at rest before it
* (A low, B high)
.meas tran charge integ i(VPWR) from=1.99n to=5n
.meas tran rest find i(VPWR) at=1.9n
.end
