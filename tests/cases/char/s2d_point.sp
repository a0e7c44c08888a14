* second deck: dcvs_s2d_4, A rising at a table point of the first slew, 1 ps step
* A ramps from 0 to VDD in @RAMP@ ns, so its 20 % to 80 % time is the
* table's first input transition; each output carries the point's load
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include @NETLIST@
.temp @TEMP@
VPWR vpwr 0 @VDD@
VA a 0 PWL(0 0 0.5n 0 {0.5n + @RAMP@n} @VDD@)
XDUT a 0 0 vpwr vpwr q qn dcvs_s2d_4
CQ  q  0 @LOAD@p
CQN qn 0 @LOAD@p
.tran 0.1p {0.5n + @SLOT@n} 0 1p
.meas tran q_d trig v(a) val={@VDD@ / 2} rise=1 targ v(q) val={@VDD@ / 2} rise=1
.meas tran q_t trig v(q) val={@VDD@ * 0.2} rise=1 targ v(q) val={@VDD@ * 0.8} rise=1
.meas tran q_n_d trig v(a) val={@VDD@ / 2} rise=1 targ v(qn) val={@VDD@ / 2} fall=1
.meas tran q_n_t trig v(qn) val={@VDD@ * 0.8} fall=1 targ v(qn) val={@VDD@ * 0.2} fall=1
.meas tran q integ i(VPWR) from=0.5n to={0.5n + @SLOT@n}
.end
