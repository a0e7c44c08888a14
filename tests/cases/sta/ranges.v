// ranges.v  one gate with a tied input, for the table range check
module top (in, out);
    input in;
    output out;
    wire one;
    tie u_tie (.HI(one));
    gate u_gate (.A(in), .B(one), .Q(out));
endmodule
