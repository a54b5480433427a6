// A model with a syntax error: the contribution has no right-hand side.
`include "disciplines.vams"

module broken(a, b);
    inout a, b;
    electrical a, b;
    analog begin
        I(a, b) <+ ;
    end
endmodule
