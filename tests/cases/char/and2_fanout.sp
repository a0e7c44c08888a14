* second deck: skew of dcvs_and2_1 at the balance bench's fan-out point, tt:
* 0.1 ns ramps, Q and Q_N on the A and A_N inputs of a second dcvs_and2_1
* whose B is held high, and no other load
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 25
VPWR vpwr 0 1.8
VLOAD vload 0 1.8
* A rises at 2 ns and falls at 5 ns with B high; B falls at 8 ns and rises
* at 11 ns with A high
VA  a  0 PWL(0 0 2n 0 2.1n 1.8 5n 1.8 5.1n 0 6n 0 6.1n 1.8)
VAN an 0 PWL(0 1.8 2n 1.8 2.1n 0 5n 0 5.1n 1.8 6n 1.8 6.1n 0)
VB  b  0 PWL(0 1.8 8n 1.8 8.1n 0 11n 0 11.1n 1.8)
VBN bn 0 PWL(0 0 8n 0 8.1n 1.8 11n 1.8 11.1n 0)
XDUT  a an b bn 0 0 vpwr vpwr q qn dcvs_and2_1
XLOAD q qn vload 0 0 0 vload vload lq lqn dcvs_and2_1
.tran 2p 14n
.meas tran q1  trig v(a) val=0.9 td=1.9n cross=1 targ v(q)  val=0.9 td=1.9n cross=1
.meas tran qn1 trig v(a) val=0.9 td=1.9n cross=1 targ v(qn) val=0.9 td=1.9n cross=1
.meas tran q2  trig v(a) val=0.9 td=4.9n cross=1 targ v(q)  val=0.9 td=4.9n cross=1
.meas tran qn2 trig v(a) val=0.9 td=4.9n cross=1 targ v(qn) val=0.9 td=4.9n cross=1
.meas tran q3  trig v(b) val=0.9 td=7.9n cross=1 targ v(q)  val=0.9 td=7.9n cross=1
.meas tran qn3 trig v(b) val=0.9 td=7.9n cross=1 targ v(qn) val=0.9 td=7.9n cross=1
.meas tran q4  trig v(b) val=0.9 td=10.9n cross=1 targ v(q)  val=0.9 td=10.9n cross=1
.meas tran qn4 trig v(b) val=0.9 td=10.9n cross=1 targ v(qn) val=0.9 td=10.9n cross=1
* skew of each event, in percent
.meas tran s1 param='200*abs(q1-qn1)/(q1+qn1)'
.meas tran s2 param='200*abs(q2-qn2)/(q2+qn2)'
.meas tran s3 param='200*abs(q3-qn3)/(q3+qn3)'
.meas tran s4 param='200*abs(q4-qn4)/(q4+qn4)'
.end
