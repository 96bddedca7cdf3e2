// gopburst detector model, one conversion with ideal controls

`timescale 1ns / 1ps

module gb_model_tb;

    localparam real PERIOD_NS = 1000.0 / 12.0;

    real        amplitude;
    int         periods;
    real        vin;
    logic       pwron;
    logic       conn;
    logic       reset;
    logic       integ;
    logic [3:0] bank;
    real        vout;
    real        v_before;
    real        t_start;

    gb_detector_model model (.vin(vin), .pwron(pwron), .conn(conn), .reset(reset), .integ(integ),
                             .bank(bank), .vout(vout));

    // Burst, sampled every 10 ps
    initial begin
        vin = 0.0;
        forever begin
            #0.01;
            vin = amplitude * $sin(2.0 * 3.14159265358979 * ($realtime - t_start) / PERIOD_NS);
        end
    end

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 1.0;
        if (!$value$plusargs("periods=%d", periods))
            periods = 4;
        t_start = 2.0 * PERIOD_NS;
        bank = 4'b1111 >> (8 - periods);
        $display("model tb: %0d periods at %f V peak", periods, amplitude);

        // reset, then ARM with the input connected, then the window
        pwron = 1'b1;
        conn = 1'b0;
        reset = 1'b1;
        integ = 1'b0;
        #(PERIOD_NS);
        conn = 1'b1;
        reset = 1'b0;
        #(PERIOD_NS);
        v_before = vout;
        integ = 1'b1;
        #(periods * PERIOD_NS);
        integ = 1'b0;
        conn = 1'b0;
        #(PERIOD_NS);
        $display("vout_before = %.9f", v_before);
        $display("vout_change = %.9f", vout - v_before);
        $finish;
    end

endmodule
