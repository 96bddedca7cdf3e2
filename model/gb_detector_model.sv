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
    output real        vout
);

    // Parameters of the blocks, read from a file of "name = value" lines
    real gm;              // A per V of differential input, each output
    real compression;     // per V^2: i = gm * v * (1 - compression * v^2)
    real offset_a;        // A into XA after calibration, dumped by M2A when positive
    real offset_b;        // A into XB
    real dead_charge;     // C that X takes from each turn-on before M1 conducts
    real mirror_gain;     // output over rectified current
    real pedestal;        // A, the mirror's output with no rectified current
    real cint_fixed;      // F at VOUT with every bank off
    real cint_bank;       // F that each selected bank adds
    real ceiling;         // V, where the output branch leaves saturation
    real reset_ohm;       // reset switch
    real leakage;         // A drawn from VOUT in hold

    // State
    real  charge_a;       // charge delivered since XA's current turned positive
    real  charge_b;
    real  v_out;
    real  t_last;         // s
    real  vin_last;
    logic on_conn;
    logic on_reset;
    logic on_integ;
    logic on_pwron;
    logic [3:0] on_bank;

    assign vout = v_out;

    // Read the parameter file
    localparam int COUNT = 12;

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
            default: return "leakage_a";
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
        if (gm <= 0.0 || mirror_gain <= 0.0 || cint_bank <= 0.0 || cint_fixed < 0.0 ||
            reset_ohm <= 0.0 || dead_charge < 0.0 || ceiling <= 0.0)
            $fatal(1, "gb_detector_model: a parameter in %s is out of its physical range", path);
        $display("gb_detector_model: read %0d parameters from %s", COUNT, path);
    endtask

    // Transconductor output drawn from X, with its compression
    function automatic real drawn(real v, real sign, real offset);
        return sign * gm * v * (1.0 - compression * v * v) - offset;
    endfunction

    // Half-wave rectifier: charge passed to IRECT over one step
    // Each turn-on first swings X across the dead band, which takes dead_charge.
    task automatic rectify(input real current, input real dt, inout real charge, output real passed);
        real earlier;
        earlier = charge;
        charge = (current > 0.0) ? charge + current * dt : 0.0;
        passed = ((charge > dead_charge) ? charge - dead_charge : 0.0)
               - ((earlier > dead_charge && current > 0.0) ? earlier - dead_charge : 0.0);
    endtask

    function automatic real cint(logic [3:0] selected);
        return cint_fixed + cint_bank * (4 + $countones(selected)) + CLOAD;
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
        int  steps;

        t_now   = $realtime * 1.0e-9;
        vin_now = vin;
        if (t_now <= t_last) begin
            vin_last = vin_now;
            return;
        end
        steps = $rtoi((t_now - t_last) / (STEP_NS * 1.0e-9)) + 1;
        dt = (t_now - t_last) / steps;
        c = cint(on_bank);

        for (int k = 0; k < steps; k++) begin
            t = t_last + (k + 0.5) * dt;
            v = vin_last + (vin_now - vin_last) * (k + 0.5) / steps;
            signal = (on_pwron && on_conn) ? v : 0.0;

            // rectified charge of both sides, then the mirror
            rectify(drawn(signal, 1.0, offset_a), dt, charge_a, q_a);
            rectify(drawn(signal, -1.0, offset_b), dt, charge_b, q_b);
            q_rect = on_pwron ? q_a + q_b : 0.0;
            q_out = on_pwron ? pedestal * dt + mirror_gain * q_rect : 0.0;

            // integrator: reset, integrate or hold
            if (on_reset || !on_pwron)
                v_out = v_out * $exp(-dt / (reset_ohm * c));
            else if (on_integ)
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
    endtask

    initial begin
        read_params();
        charge_a = 0.0;
        charge_b = 0.0;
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
    always @(pwron or conn or reset or integ or bank) begin
        advance();
        take_controls();
    end

endmodule
