// netlist_two.v  two written instances for the routed check, a test case
module adder4 (A, B, S, S_N, CO, CO_N);
    dcvs_conb_1 u_tie (.HI(c_n[0]), .LO(c[0]));
    dcvs_and2_1 u_g0 (.A(ra[0]), .A_N(ra_n[0]), .B(rb[0]), .B_N(rb_n[0]), .Q(g[0]), .Q_N(g_n[0]));
endmodule
