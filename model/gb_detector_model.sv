// gopburst detector model

`timescale 1ns / 1ps

module gb_detector_model #(
    parameter string PARAMS  = "",
    parameter real   CLOAD   = 1.0e-12,
    parameter real   STEP_NS = 0.05
) (
    input  real        vin,
    input  logic       pwron,
    input  logic       conn,
    input  logic       reset,
    input  logic       integ,
    input  logic [3:0] bank,
    input  logic       peak,
    input  logic       track,
    output real        vout
);

    // Parameters of the blocks, read from a file of "name = value" lines
    real gm;              // A per V of differential input, each output
    real compression;     // per V^2: i = gm * v * (1 - compression * v^2)
    real offset_a;        // A into XA after calibration, dumped by M2A when positive
    real offset_b;        // A into XB
    real dead_charge;     // C that X takes from each turn-on before M1 conducts, at dead_peak
    real dead_log;        // C per natural log of the peak current
    real dead_peak;       // A, the peak at which dead_charge holds
    real mirror_gain;     // output over rectified current
    real pedestal;        // A, the mirror's output with no rectified current
    real cint_fixed;      // F at VOUT with every bank off, the mirror's side of D included
    real cint_bank;       // F that each selected bank adds
    real ceiling;         // V, where the output branch leaves saturation
    real reset_ohm;       // reset switch
    real leakage;         // A drawn from VOUT in hold
    real close_charge[4]; // C put on VOUT as the window closes, a cubic in VOUT
    real cint_cross[4];   // F between selected and deselected bottom plates, at 4 to 7 banks
    real peak_gain;       // V at PR per A of the mirror's output
    real peak_offset;     // V that the amplifier's offset and the one-way device add
    real peak_tau;        // s, time constant with which VOUT tracks a rising target

    // State
    real  charge_a;       // charge delivered since XA's current turned positive
    real  charge_b;
    real  swing_a;        // peak current that XA dumped since its last turn-on
    real  swing_b;
    real  withheld_a;     // dead charge of XA's present turn-on
    real  withheld_b;
    real  v_out;
    real  t_last;         // s
    real  vin_last;
    logic on_conn;
    logic on_reset;
    logic on_integ;
    logic on_pwron;
    logic on_peak;
    logic on_track;
    logic [3:0] on_bank;

    assign vout = v_out;

    // Read the parameter file
    localparam int COUNT = 25;

    function automatic string param_name(int index);
        case (index)
            0:  return "gm_a_per_v";
            1:  return "compression_per_v2";
            2:  return "offset_a_a";
            3:  return "offset_b_a";
            4:  return "dead_charge_c";
            5:  return "mirror_gain";
            6:  return "pedestal_a";
            7:  return "cint_fixed_f";
            8:  return "cint_bank_f";
            9:  return "ceiling_v";
            10: return "reset_ohm";
            11: return "leakage_a";
            12: return "dead_charge_log_c";
            13: return "dead_peak_a";
            14: return "close_charge_c";
            15: return "close_charge_c_per_v";
            16: return "close_charge_c_per_v2";
            17: return "close_charge_c_per_v3";
            18: return "cint_cross_4_f";
            19: return "cint_cross_5_f";
            20: return "cint_cross_6_f";
            21: return "cint_cross_7_f";
            22: return "peak_gain_ohm";
            23: return "peak_offset_v";
            default: return "peak_tau_s";
        endcase
    endfunction

    task automatic read_params;
        string      path;
        string      line;
        string      name;
        string      rest;
        real        value;
        real        values[COUNT];
        logic [COUNT-1:0] seen;
        int         handle;
        int         index;

        path = PARAMS;
        void'($value$plusargs("gb_params=%s", path));
        if (path == "")
            $fatal(1, "gb_detector_model: no parameter file (+gb_params=FILE)");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "gb_detector_model: cannot open %s", path);

        seen = '0;
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s = %f %s", name, value, rest) != 2)
                $fatal(1, "gb_detector_model: garbled line in %s: %s", path, line);
            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (param_name(i) == name)
                    index = i;
            if (index < 0)
                $fatal(1, "gb_detector_model: unknown parameter %s in %s", name, path);
            if (seen[index])
                $fatal(1, "gb_detector_model: %s given twice in %s", name, path);
            seen[index] = 1'b1;
            values[index] = value;
        end
        $fclose(handle);

        for (int i = 0; i < COUNT; i++)
            if (!seen[i])
                $fatal(1, "gb_detector_model: %s missing from %s", param_name(i), path);

        gm          = values[0];
        compression = values[1];
        offset_a    = values[2];
        offset_b    = values[3];
        dead_charge = values[4];
        mirror_gain = values[5];
        pedestal    = values[6];
        cint_fixed  = values[7];
        cint_bank   = values[8];
        ceiling     = values[9];
        reset_ohm   = values[10];
        leakage     = values[11];
        dead_log    = values[12];
        dead_peak   = values[13];
        for (int i = 0; i < 4; i++) begin
            close_charge[i] = values[14 + i];
            cint_cross[i]   = values[18 + i];
        end
        peak_gain   = values[22];
        peak_offset = values[23];
        peak_tau    = values[24];
        if (gm <= 0.0 || mirror_gain <= 0.0 || cint_bank <= 0.0 || cint_fixed < 0.0 ||
            reset_ohm <= 0.0 || dead_charge < 0.0 || dead_peak <= 0.0 || ceiling <= 0.0 ||
            peak_gain <= 0.0 || peak_tau <= 0.0)
            $fatal(1, "gb_detector_model: a parameter in %s is out of its physical range", path);
        $display("gb_detector_model: read %0d parameters from %s", COUNT, path);
    endtask

    // Transconductor output drawn from X, with its compression
    function automatic real drawn(real v, real sign, real offset);
        return sign * gm * v * (1.0 - compression * v * v) - offset;
    endfunction

    // Dead charge of a turn-on after a dumped lobe of the given peak
    function automatic real dead_at(real peak);
        real charge;
        if (peak <= 0.0)
            return dead_charge;
        charge = dead_charge + dead_log * $ln(peak / dead_peak);
        return (charge > 0.0) ? charge : 0.0;
    endfunction

    // Half-wave rectifier: charge passed to IRECT over one step
    // Each turn-on first swings X across the dead band. The charge that this takes grows
    // with the current's slope, so it is set from the peak of the lobe dumped just before.
    task automatic rectify(input real current, input real dt, inout real charge, inout real swing,
                           inout real withheld, output real passed);
        real earlier;
        if (current > 0.0) begin
            if (charge == 0.0) begin
                withheld = dead_at(swing);
                swing = 0.0;
            end
            earlier = charge;
            charge = charge + current * dt;
            passed = ((charge > withheld) ? charge - withheld : 0.0)
                   - ((earlier > withheld) ? earlier - withheld : 0.0);
        end else begin
            charge = 0.0;
            swing = (-current > swing) ? -current : swing;
            passed = 0.0;
        end
    endtask

    // Charge that the steering pair's hand-over puts on VOUT
    function automatic real closing(real v);
        return close_charge[0] + v * (close_charge[1] + v * (close_charge[2] + v * close_charge[3]));
    endfunction

    // Capacitance at VOUT
    // PEAK leaves bank 0 alone on VOUT, with no deselected bank beside it in the cross term.
    function automatic real cint(logic [3:0] selected, logic peak_mode);
        int count;
        if (peak_mode)
            return cint_fixed + cint_bank + CLOAD;
        count = $countones(selected);
        return cint_fixed + cint_bank * (4 + count) + ((count < 4) ? cint_cross[count] : 0.0) + CLOAD;
    endfunction

    // Advance the state to now under the controls held since the last call
    task automatic advance;
        real t_now;
        real vin_now;
        real dt;
        real t;
        real v;
        real signal;
        real q_rect;
        real q_a;
        real q_b;
        real q_out;
        real c;
        real target;
        int  steps;

        t_now   = $realtime * 1.0e-9;
        vin_now = vin;
        if (t_now <= t_last) begin
            vin_last = vin_now;
            return;
        end
        steps = $rtoi((t_now - t_last) / (STEP_NS * 1.0e-9)) + 1;
        dt = (t_now - t_last) / steps;
        c = cint(on_bank, on_peak);

        for (int k = 0; k < steps; k++) begin
            t = t_last + (k + 0.5) * dt;
            v = vin_last + (vin_now - vin_last) * (k + 0.5) / steps;
            signal = (on_pwron && on_conn) ? v : 0.0;

            // rectified charge of both sides, then the mirror
            rectify(drawn(signal, 1.0, offset_a), dt, charge_a, swing_a, withheld_a, q_a);
            rectify(drawn(signal, -1.0, offset_b), dt, charge_b, swing_b, withheld_b, q_b);
            q_rect = on_pwron ? q_a + q_b : 0.0;
            q_out = on_pwron ? pedestal * dt + mirror_gain * q_rect : 0.0;

            // integrator: reset, track the peak, integrate or hold
            // PEAK steers the mirror's output to the peak detector, so CINT never integrates then.
            target = peak_offset + peak_gain * q_out / dt;
            if (on_reset || !on_pwron)
                v_out = v_out * $exp(-dt / (reset_ohm * c));
            else if (on_peak && on_track && target > v_out)
                v_out = v_out + (target - v_out) * (1.0 - $exp(-dt / peak_tau));
            else if (on_integ && !on_peak)
                v_out = v_out + q_out / c;
            else
                v_out = v_out - leakage * dt / c;

            if (v_out > ceiling)
                v_out = ceiling;
        end

        t_last   = t_now;
        vin_last = vin_now;
    endtask

    task automatic take_controls;
        on_pwron = pwron;
        on_conn  = conn;
        on_reset = reset;
        on_integ = integ;
        on_bank  = bank;
        on_peak  = peak;
        on_track = track;
    endtask

    initial begin
        read_params();
        charge_a = 0.0;
        charge_b = 0.0;
        swing_a  = 0.0;
        swing_b  = 0.0;
        withheld_a = dead_charge;
        withheld_b = dead_charge;
        v_out    = 0.0;
        t_last   = 0.0;
        vin_last = 0.0;
        take_controls();
        forever begin
            #(STEP_NS);
            advance();
        end
    end

    // Close the interval on every control edge, so the window is exact
    always @(pwron or conn or reset or integ or bank or peak or track) begin
        advance();

        // Add the hand-over's charge as the window closes.
        // Peak mode hands nothing over, since the integrator's input stays with the peak detector.
        if (on_integ && !integ && on_pwron && pwron && !on_reset && !on_peak) begin
            v_out = v_out + closing(v_out) / cint(on_bank, on_peak);
            if (v_out > ceiling)
                v_out = ceiling;
        end
        take_controls();
    end

endmodule
