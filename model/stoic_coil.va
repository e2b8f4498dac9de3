`include "disciplines.vams"

module stoic_coil(a, ct, b, vss);
    inout a, ct, b, vss;
    electrical a, ct, b, vss;
    electrical a1, b1;
    branch (a, a1) half1;
    branch (ct, b1) half2;

    parameter real l = 734.1p from (0:inf);
    parameter real k = 0.3333 from [-1:1];
    parameter real r = 2.88 from [0:inf);
    parameter real c_bridge = 97.9f from [0:inf);
    parameter real c_a = 57.2f from [0:inf);
    parameter real c_ct = 154.3f from [0:inf);
    parameter real c_b = 57.2f from [0:inf);
    parameter real c_clamp = 543f from [0:inf);

    analog begin
        // equal halves, coupled
        V(half1) <+ l * ddt(I(half1)) + k * l * ddt(I(half2));
        V(half2) <+ k * l * ddt(I(half1)) + l * ddt(I(half2));
        I(a1, ct) <+ V(a1, ct) / r;
        I(b1, b) <+ V(b1, b) / r;

        // bridge, substrate shares, and the clamp pair on the centre tap
        I(a, b) <+ c_bridge * ddt(V(a, b));
        I(a, vss) <+ c_a * ddt(V(a, vss));
        I(ct, vss) <+ (c_ct + c_clamp) * ddt(V(ct, vss));
        I(b, vss) <+ c_b * ddt(V(b, vss));
    end
endmodule
