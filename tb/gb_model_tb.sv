// gopburst detector model, one conversion with ideal controls

`timescale 1ns / 1ps

module gb_model_tb;

    localparam real PERIOD_NS = 1000.0 / 12.0;

    real        amplitude;
    int         periods;
    int         mode;
    int         dc;
    int         with_integ;
    real        window_ns;
    real        vin;
    logic       pwron;
    logic       conn;
    logic       reset;
    logic       integ;
    logic [3:0] bank;
    logic       peak;
    logic       track;
    real        vout;
    real        v_before;
    real        t_start;

    gb_detector_model model (.vin(vin), .pwron(pwron), .conn(conn), .reset(reset), .integ(integ),
                             .bank(bank), .peak(peak), .track(track), .vout(vout));

    // Burst, sampled every 10 ps
    // With +dc=1 the input is held at the amplitude, which gives a constant rectified current.
    initial begin
        vin = 0.0;
        forever begin
            #0.01;
            if (dc != 0)
                vin = amplitude;
            else
                vin = amplitude * $sin(2.0 * 3.14159265358979 * ($realtime - t_start) / PERIOD_NS);
        end
    end

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 1.0;
        if (!$value$plusargs("periods=%d", periods))
            periods = 4;
        if (!$value$plusargs("mode=%d", mode))
            mode = 0;
        if (!$value$plusargs("dc=%d", dc))
            dc = 0;
        if (!$value$plusargs("with_integ=%d", with_integ))
            with_integ = 0;
        if (!$value$plusargs("window_ns=%f", window_ns))
            window_ns = periods * PERIOD_NS;
        t_start = 2.0 * PERIOD_NS;
        bank = 4'b1111 >> (8 - periods);
        peak = 1'b0;
        if (mode != 0) begin
            bank = 4'b0000;
            peak = 1'b1;
        end
        if (mode != 0 && dc != 0)
            $display("model tb: peak mode, %0.3f ns window at %f V dc", window_ns, amplitude);
        else if (mode != 0)
            $display("model tb: peak mode, %0.3f ns window at %f V peak", window_ns, amplitude);
        else
            $display("model tb: %0d periods at %f V peak", periods, amplitude);

        // reset, then ARM with the input connected, then the window
        pwron = 1'b1;
        conn = 1'b0;
        reset = 1'b1;
        integ = 1'b0;
        track = 1'b0;
        #(PERIOD_NS);
        conn = 1'b1;
        reset = 1'b0;
        #(PERIOD_NS);
        v_before = vout;

        // With +with_integ=1 INTEG rises beside TRACK, which PEAK must override.
        if (mode != 0) begin
            track = 1'b1;
            integ = with_integ != 0;
        end else
            integ = 1'b1;
        #(window_ns);
        integ = 1'b0;
        track = 1'b0;
        conn = 1'b0;
        #(PERIOD_NS);
        $display("vout_before = %.9f", v_before);
        $display("vout_change = %.9f", vout - v_before);
        $finish;
    end

endmodule
