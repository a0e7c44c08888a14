* second deck: tpLH and tpHL of @CELL@ at the balance standard point, tt:
* 0.1 ns ramps (60 ps from 20 % to 80 %), @LOAD@ fF on Q and Q_N
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 25
VPWR vpwr 0 1.8
* A rises at 2 ns and falls at 5 ns with B high; B falls at 8 ns and rises
* at 11 ns with A high
VA  a  0 PWL(0 0 2n 0 2.1n 1.8 5n 1.8 5.1n 0 6n 0 6.1n 1.8)
VAN an 0 PWL(0 1.8 2n 1.8 2.1n 0 5n 0 5.1n 1.8 6n 1.8 6.1n 0)
VB  b  0 PWL(0 1.8 8n 1.8 8.1n 0 11n 0 11.1n 1.8)
VBN bn 0 PWL(0 0 8n 0 8.1n 1.8 11n 1.8 11.1n 0)
XDUT a an b bn 0 0 vpwr vpwr q qn @CELL@
CQ  q  0 @LOAD@f
CQN qn 0 @LOAD@f
.tran 1p 14n
* output rising
.meas tran lh1 trig v(a) val=0.9 td=1.9n cross=1 targ v(q)  val=0.9 td=1.9n cross=1
.meas tran lh2 trig v(a) val=0.9 td=4.9n cross=1 targ v(qn) val=0.9 td=4.9n cross=1
.meas tran lh3 trig v(b) val=0.9 td=7.9n cross=1 targ v(qn) val=0.9 td=7.9n cross=1
.meas tran lh4 trig v(b) val=0.9 td=10.9n cross=1 targ v(q)  val=0.9 td=10.9n cross=1
* output falling
.meas tran hl1 trig v(a) val=0.9 td=1.9n cross=1 targ v(qn) val=0.9 td=1.9n cross=1
.meas tran hl2 trig v(a) val=0.9 td=4.9n cross=1 targ v(q)  val=0.9 td=4.9n cross=1
.meas tran hl3 trig v(b) val=0.9 td=7.9n cross=1 targ v(q)  val=0.9 td=7.9n cross=1
.meas tran hl4 trig v(b) val=0.9 td=10.9n cross=1 targ v(qn) val=0.9 td=10.9n cross=1
.end
