// Behavioural model of the four-channel buffered multiplexer lufmuxbuf.

`include "constants.vams"
`include "disciplines.vams"

module lufmuxbuf_va(in0, in1, in2, in3, sel0, sel1, sel2, sel3, en, lp, ibias, out, vdd, vss);
    inout in0, in1, in2, in3, sel0, sel1, sel2, sel3, en, lp, ibias, out, vdd, vss;
    electrical in0, in1, in2, in3, sel0, sel1, sel2, sel3, en, lp, ibias, out, vdd, vss;
    electrical bus, pair, mirror, stage1, stage2, level;

    // FOLLOWER
    parameter real a0 = 1e4 from (1:inf);                  // V/V
    parameter real fp1 = 1e3 from (0:inf);                 // Hz
    parameter real fp2 = 30e6 from (0:inf);                // Hz
    parameter real fz = 60e6 from (-inf:inf) exclude 0;    // Hz, negative for a right-half-plane zero
    parameter real fp3 = 100e6 from (0:inf);               // Hz, mirror pole, its zero at 2 fp3
    parameter real sr_rise = 10e6 from (0:inf);            // V/s
    parameter real sr_fall = 10e6 from (0:inf);            // V/s
    parameter real vos = 0 from [-0.1:0.1];                // V
    parameter real im6 = 60e-6 from (0:1e-3];              // A, M6 at rest
    parameter real cmiller = 2e-12 from [0:1e-10];         // F, charged by M6 inside the IP
    parameter real tm6 = 0 from [0:1e-6];                  // s, second pole against 1/sqrt(M6 current)
    parameter real tzm6 = 0 from [-1e-6:1e-6];             // s, zero against 1/sqrt(M6 current)

    // FOLLOWER WITH LP HIGH
    parameter real a0_lp = 1e4 from (1:inf);               // V/V
    parameter real fp1_lp = 1e3 from (0:inf);              // Hz
    parameter real fp2_lp = 10e6 from (0:inf);             // Hz
    parameter real fz_lp = 20e6 from (-inf:inf) exclude 0; // Hz, negative for a right-half-plane zero
    parameter real fp3_lp = 50e6 from (0:inf);             // Hz
    parameter real sr_rise_lp = 2.5e6 from (0:inf);        // V/s
    parameter real sr_fall_lp = 2.5e6 from (0:inf);        // V/s
    parameter real vos_lp = 0 from [-0.1:0.1];             // V
    parameter real im6_lp = 15e-6 from (0:1e-3];           // A
    parameter real cmiller_lp = 2e-12 from [0:1e-10];      // F
    parameter real tm6_lp = 0 from [0:1e-6];               // s
    parameter real tzm6_lp = 0 from [-1e-6:1e-6];          // s

    // CHANNELS
    parameter real ron0 = 500 from [-1e6:1e6];             // Ohm
    parameter real ron1 = 0 from [-1e6:1e6];               // Ohm/V
    parameter real ron2 = 0 from [-1e6:1e6];               // Ohm/V^2
    parameter real ileak_low = 0 from [-1e-6:1e-6];        // A, bus at 0.3 V
    parameter real ileak_high = 0 from [-1e-6:1e-6];       // A, bus at 1.3 V
    parameter real cbus = 100e-15 from (0:1e-9);           // F
    parameter real qkick_low = 0 from [-1e-12:1e-12];      // C, into the bus as a channel opens, bus at 0.3 V
    parameter real qkick_mid = 0 from [-1e-12:1e-12];      // C, the same with the bus at 0.8 V
    parameter real qkick_high = 0 from [-1e-12:1e-12];     // C, the same with the bus at 1.3 V

    // SUPPLY AND PINS
    parameter real iq = 100e-6 from [0:1);                 // A
    parameter real iq_lp = 25e-6 from [0:1);               // A, lp high
    parameter real rbias = 100e3 from (0:inf);             // Ohm
    parameter real vlogic = 0.05 from (0:inf);             // V

    real enabled, low_power, on0, on1, on2, on3, leak;
    real gain, wp1, tp2, tz, tp3, rise, fall, offset, supply, rest, inner, growth, zero_growth;
    real error, current, drive, unclipped, slope, delivered, share, slowing, lag, lead;

    analog function real logistic;
        input x;
        real x;
        logistic = 0.5*(1 + tanh(0.5*x));
    endfunction

    // quadratic through 0.3, 0.8 and 1.3 V
    analog function real kick;
        input v, low, mid, high;
        real v, low, mid, high;
        kick = 2*low*(v - 0.8)*(v - 1.3) - 4*mid*(v - 0.3)*(v - 1.3) + 2*high*(v - 0.3)*(v - 0.8);
    endfunction

    analog function real on_resistance;
        input v, r0, r1, r2;
        real v, r0, r1, r2, raw;
        begin
            raw = r0 + r1*v + r2*v*v;
            on_resistance = 0.5*(raw + 1 + sqrt((raw - 1)*(raw - 1) + 1e-2));   // smooth floor at 1 Ohm
        end
    endfunction

    // Inverse of the slew clip x/(1 + x^4)^(1/4), which is linear to 1.5 % at half the limit.
    // Past 0.999 of the limit it goes on as a straight line of slope 995, so it is defined
    // for every rate that Newton may try.
    analog function real unclip;
        input rate, limit;
        real rate, limit, ratio, knee, excess;
        begin
            ratio = rate/limit;
            knee = 0.999;
            if (abs(ratio) < knee)
                unclip = rate/sqrt(sqrt(1 - ratio*ratio*ratio*ratio));
            else begin
                excess = abs(ratio) - knee;
                unclip = (ratio > 0 ? 1 : -1)*limit*(knee/sqrt(sqrt(1 - pow(knee, 4)))
                    + excess/pow(1 - pow(knee, 4), 1.25));
            end
        end
    endfunction

    analog begin
        // SELECT AND ENABLE
        enabled = logistic((V(en, vss) - 0.5*V(vdd, vss))/vlogic);
        low_power = logistic((V(lp, vss) - 0.5*V(vdd, vss))/vlogic);
        on0 = enabled*logistic((V(sel0, vss) - 0.5*V(vdd, vss))/vlogic);
        on1 = enabled*logistic((V(sel1, vss) - 0.5*V(vdd, vss))/vlogic);
        on2 = enabled*logistic((V(sel2, vss) - 0.5*V(vdd, vss))/vlogic);
        on3 = enabled*logistic((V(sel3, vss) - 0.5*V(vdd, vss))/vlogic);

        // CHANNELS
        I(in0, bus) <+ on0*V(in0, bus)/on_resistance(V(in0, vss), ron0, ron1, ron2);
        I(in1, bus) <+ on1*V(in1, bus)/on_resistance(V(in1, vss), ron0, ron1, ron2);
        I(in2, bus) <+ on2*V(in2, bus)/on_resistance(V(in2, vss), ron0, ron1, ron2);
        I(in3, bus) <+ on3*V(in3, bus)/on_resistance(V(in3, vss), ron0, ron1, ron2);

        // BUS
        // gmin keeps the bus defined at DC when every channel is open.
        leak = ileak_low + (ileak_high - ileak_low)*(V(bus, vss) - 0.3);
        I(vss, bus) <+ (4 - on0 - on1 - on2 - on3)*leak;
        I(bus, vss) <+ cbus*ddt(V(bus, vss)) + $simparam("gmin", 1e-12)*V(bus, vss);

        // CHARGE FROM THE SWITCH EDGES
        // A channel that opens leaves its kick on the bus, and takes it back as it closes. The
        // charge is that of the channel's own input level.
        I(vss, bus) <+ -kick(V(in0, vss), qkick_low, qkick_mid, qkick_high)*ddt(on0);
        I(vss, bus) <+ -kick(V(in1, vss), qkick_low, qkick_mid, qkick_high)*ddt(on1);
        I(vss, bus) <+ -kick(V(in2, vss), qkick_low, qkick_mid, qkick_high)*ddt(on2);
        I(vss, bus) <+ -kick(V(in3, vss), qkick_low, qkick_mid, qkick_high)*ddt(on3);

        // MODE
        // lp moves each follower parameter between its two fitted values. The zero and the second
        // and third poles move as time constants, so a zero that changes sign between the modes never
        // passes through an infinite frequency.
        gain = a0 + low_power*(a0_lp - a0);
        wp1 = `M_TWO_PI*(fp1 + low_power*(fp1_lp - fp1));
        tp2 = (1 - low_power)/(`M_TWO_PI*fp2) + low_power/(`M_TWO_PI*fp2_lp);
        tz = (1 - low_power)/(`M_TWO_PI*fz) + low_power/(`M_TWO_PI*fz_lp);
        tp3 = (1 - low_power)/(`M_TWO_PI*fp3) + low_power/(`M_TWO_PI*fp3_lp);
        rise = sr_rise + low_power*(sr_rise_lp - sr_rise);
        fall = sr_fall + low_power*(sr_fall_lp - sr_fall);
        offset = vos + low_power*(vos_lp - vos);
        supply = iq + low_power*(iq_lp - iq);
        rest = im6 + low_power*(im6_lp - im6);
        inner = cmiller + low_power*(cmiller_lp - cmiller);
        growth = tm6 + low_power*(tm6_lp - tm6);
        zero_growth = tzm6 + low_power*(tzm6_lp - tzm6);

        // FIRST STAGE AND SLEW LIMIT
        // pair is the imbalance of the input pair as a rate over the Miller capacitor, in V/us, and
        // is clipped at the tail current, at sr_rise going up and sr_fall going down. The clip is
        // written as its inverse on the node, so that the DC solution, with a zero rate, is linear
        // and Newton converges from a cold start. The states are scaled to sit near the
        // conductances of the rest of the circuit. With en low the output decays at the second pole.
        error = V(bus, vss) + offset - V(out, vss);
        if (V(pair) > 0)
            unclipped = unclip(1e6*V(pair), rise);
        else
            unclipped = unclip(1e6*V(pair), fall);
        I(pair) <+ 1e-3*(unclipped - enabled*wp1*gain*error)/wp1;

        // MIRROR
        // Half of the pair's current reaches the output through the mirror. Its diode moves the
        // mirror node with a transconductance that goes as the square root of its current, so the
        // mirror follows its pair half at tp3/sqrt(current over rest). A half cut off by a large
        // error therefore shuts the mirror off slowly, and at rest the stage gives (1 + s tp3/2)/(1
        // + s tp3). The current is floored smoothly just above zero.
        if (V(mirror) > 0)
            current = 1 + 1e6*V(mirror)/rise;
        else
            current = 1 + 1e6*V(mirror)/fall;
        current = 0.5*(current + sqrt(current*current + 1e-4));
        I(mirror) <+ 1e-12*ddt(V(mirror));
        I(mirror) <+ 1e-12*sqrt(current)*(V(mirror) - V(pair))/tp3;
        drive = enabled*(0.5e6*(V(pair) + V(mirror)) - wp1*V(level)) - (1 - enabled)*V(level)/tp2;
        I(stage1) <+ 1e-3*(1e6*V(stage1) - drive)/wp1;

        // SECOND STAGE
        // The output slope follows the first stage through (1 + s lead)/(1 + s lag), after the slew
        // limit, as the M6 gate must move before the output turns. lag and lead each move with
        // 1/sqrt of M6's current by their own growth, since gm6 sets the second pole while the
        // nulling resistor, biased from the replica, does not follow M6. The output current and the
        // inner capacitance take M6's current as the output rises and give it back as the output
        // falls, so a rising slew turns slowly and ends late, and a falling one turns fast and lands
        // without ringing. lag is kept above a twentieth of tp2, and the share of the rest current
        // above a twentieth.
        delivered = enabled*V(level) - V(out, vss);
        // The inner capacitance takes the slope of the stage's form at rest, which keeps the share
        // free of the lead that it sets.
        share = (rest - delivered - inner*1e6*(tz/tp2*V(stage1) + (1 - tz/tp2)*V(stage2)))/rest;
        share = 0.5*(share + sqrt(share*share + 0.01));
        slowing = 1/sqrt(share) - 1;
        lag = tp2 + growth*slowing;
        lag = 0.5*(lag + sqrt(lag*lag + 0.01*tp2*tp2));
        lead = tz + zero_growth*slowing;
        slope = lead/lag*V(stage1) + (1 - lead/lag)*V(stage2);
        // ddt takes a constant factor here, since a varying one makes OpenVAF add an implicit
        // equation whose tolerance stalled the step control once the output had settled
        I(stage2) <+ 1e-12*ddt(V(stage2));
        I(stage2) <+ 1e-12*(V(stage2) - V(stage1))/lag;

        // OUTPUT LEVEL
        I(level) <+ 1e-9*ddt(V(level));
        I(level) <+ -1e-3*slope;

        // OUTPUT
        I(out, vss) <+ V(out, vss) - enabled*V(level);        // 1 Ohm behind the source

        // SUPPLY AND BIAS PIN
        I(vdd, vss) <+ enabled*supply;
        I(ibias, vss) <+ V(ibias, vss)/rbias;
    end
endmodule
