// vco_tank: behavioural tank of the VCO, fitted to the extracted cell

`include "disciplines.vams"

module vco_tank_model (tp, tn, vctrl, b0, b1, b2, b3);
    inout tp, tn;
    input vctrl, b0, b1, b2, b3;
    electrical tp, tn, vctrl, b0, b1, b2, b3;

    // capacitance, differential
    parameter real c_fixed = 0.9e-12 from (0:inf);
    parameter real c_bit0 = 27e-15 from [0:inf);
    parameter real c_bit1 = 55e-15 from [0:inf);
    parameter real c_bit2 = 110e-15 from [0:inf);
    parameter real c_bit3 = 220e-15 from [0:inf);
    parameter real c_var = 0.27e-12 from [0:inf);
    parameter real v_var = 0.6;
    parameter real w_var = 0.2 from (0:inf);
    parameter real c_swing = 0 from [0:inf);

    // loss, differential
    parameter real g_loss = 0.1e-3 from [0:inf);
    parameter real g_bit0 = 0 from [0:inf);
    parameter real g_bit1 = 0 from [0:inf);
    parameter real g_bit2 = 0 from [0:inf);
    parameter real g_bit3 = 0 from [0:inf);

    // core
    parameter real gm = 4e-3 from (0:inf);
    parameter real i_tail = 1e-3 from (0:inf);

    // common mode and band inputs
    parameter real v_cm = 0.4;
    parameter real r_cm = 300 from (0:inf);
    parameter real v_logic = 0.6;
    parameter real w_logic = 0.03 from (0:inf);

    real v, i_cm, charge, on0, on1, on2, on3, c_tank, g_tank, varactor;

    analog begin
        v = V(tp, tn);

        // bank bits, switched smoothly about mid-rail
        on0 = 0.5 * (1 + tanh((V(b0) - v_logic) / w_logic));
        on1 = 0.5 * (1 + tanh((V(b1) - v_logic) / w_logic));
        on2 = 0.5 * (1 + tanh((V(b2) - v_logic) / w_logic));
        on3 = 0.5 * (1 + tanh((V(b3) - v_logic) / w_logic));

        // The PMOS varactor goes from depletion to inversion as VCTRL rises
        // above its gate bias by a threshold. Averaged over a cycle at the
        // operating amplitude the step is smooth, and a tanh in VCTRL fits
        // the large-signal capacitance that the fit bench measures.
        varactor = 0.5 * c_var * (1 + tanh((V(vctrl) - v_var) / w_var));

        c_tank = c_fixed + c_bit0 * on0 + c_bit1 * on1 + c_bit2 * on2 + c_bit3 * on3 + varactor;

        g_tank = g_loss + g_bit0 * on0 + g_bit1 * on1 + g_bit2 * on2 + g_bit3 * on3;

        // The junction and gate capacitance of the core and varactors rises
        // with the swing. A charge c_swing v^3 / 3 adds c_swing A^2 / 4 to
        // the first harmonic's capacitance at amplitude A, which is what the
        // fit bench sees between its two drive amplitudes.
        charge = c_tank * v + c_swing * v * v * v / 3;

        // The cross-coupled pairs steer the tail current through the tank:
        // -gm for small v, and a limit either way once the pairs switch. For
        // a large amplitude A the first harmonic of the current tends to
        // (4/pi) i_tail, so the tank settles where (4/pi) i_tail / A equals
        // its own and the coil's loss.
        I(tp, tn) <+ ddt(charge) + g_tank * v - i_tail * tanh(gm * v / i_tail);

        // The core holds the common mode, and loads no difference.
        i_cm = (0.5 * (V(tp) + V(tn)) - v_cm) / r_cm;
        I(tp) <+ 0.5 * i_cm;
        I(tn) <+ 0.5 * i_cm;
    end
endmodule
