`include "disciplines.vams"

module stoic_coil(a, ct, b, vss);
    inout a, ct, b, vss;
    electrical a, ct, b, vss;
    electrical a1, a2, b1, b2;
    branch (a, a1) half1;
    branch (ct, b1) half2;
    branch (a2, ct) skin1;
    branch (b2, b) skin2;

    parameter real l = 734.1p from (0:inf);
    parameter real k = 0.3333 from [-1:1];
    parameter real r = 1.72 from [0:inf);
    parameter real r_skin = 1.551 from [0:inf);
    parameter real l_skin = 98.7p from (0:inf);
    parameter real c_bridge = 97.9f from [0:inf);
    parameter real c_a = 57.2f from [0:inf);
    parameter real c_ct = 154.3f from [0:inf);
    parameter real c_b = 57.2f from [0:inf);
    parameter real c_clamp = 543f from [0:inf);

    analog begin
        // equal halves, coupled
        V(half1) <+ l * ddt(I(half1)) + k * l * ddt(I(half2));
        V(half2) <+ k * l * ddt(I(half1)) + l * ddt(I(half2));
        // DC resistance, then the skin branch in parallel with its inductance
        I(a1, a2) <+ V(a1, a2) / r;
        I(b1, b2) <+ V(b1, b2) / r;
        I(a2, ct) <+ V(a2, ct) / r_skin;
        I(b2, b) <+ V(b2, b) / r_skin;
        V(skin1) <+ l_skin * ddt(I(skin1));
        V(skin2) <+ l_skin * ddt(I(skin2));

        // bridge, substrate shares, and the clamp pair on the centre tap
        I(a, b) <+ c_bridge * ddt(V(a, b));
        I(a, vss) <+ c_a * ddt(V(a, vss));
        I(ct, vss) <+ (c_ct + c_clamp) * ddt(V(ct, vss));
        I(b, vss) <+ c_b * ddt(V(b, vss));
    end
endmodule
