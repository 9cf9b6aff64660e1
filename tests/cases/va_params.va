// a module for the parameter reader of benches/lib/modelfit.tcl
`include "disciplines.vams"
module demo(A, B);
    inout A, B;
    electrical A, B;
    (* type="instance" *) parameter integer view = 1 from [0:2];
    parameter real ga = 0, ca = 1e-15 from (0:inf);   // a parameter real gx = 0 in a comment
    /* parameter real gy = 0; in a block comment */
    parameter real lb = 1e-9 from (0:inf),
                   rb = 2.5;
    analog begin
        I(A, B) <+ ga*V(A, B) + ddt(ca*V(A, B));
    end
endmodule
