// gopburst conversions on the detector model and the sequencer

`timescale 1ns / 1ps

module gb_conversion_tb;

    localparam real PERIOD_NS = 1000.0 / 12.0;
    localparam real PI = 3.14159265358979;

    logic       clk;
    logic       rst_n;
    logic       pd;
    logic       start;
    logic [3:0] periods;
    logic       mode;
    logic       ready;
    logic       valid;
    logic       pwron;
    logic       preset;
    logic       sample;
    logic       conn;
    logic       reset;
    logic       integ;
    logic [3:0] bank;
    logic       peak;
    logic       track;
    real        amplitude;
    real        vin;
    real        vout;
    real        v_before;
    string      list;
    string      line;
    string      rest;
    int         count;
    int         handle;
    int         code;
    int         wanted_periods;
    real        wanted_vpp;
    int         wanted_mode;

    gb_sequencer sequencer (.CLK(clk), .RST_N(rst_n), .PD(pd), .START(start), .PERIODS(periods),
                            .MODE(mode), .READY(ready), .VALID(valid), .PWRON(pwron), .PRESET(preset),
                            .SAMPLE(sample), .CONN(conn), .RESET(reset), .INTEG(integ), .BANK(bank),
                            .PEAK(peak), .TRACK(track));

    gb_detector_model model (.vin(vin), .pwron(pwron), .conn(conn), .reset(reset), .integ(integ),
                             .bank(bank), .peak(peak), .track(track), .vout(vout));

    // Burst clock, rising at each upward zero crossing of the burst
    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD_NS / 2.0) clk = 1'b1;
            #(PERIOD_NS / 2.0) clk = 1'b0;
        end
    end

    // Burst, sampled every 0.1 ns
    initial begin
        vin = 0.0;
        forever begin
            #0.1;
            vin = amplitude * $sin(2.0 * PI * $realtime / PERIOD_NS);
        end
    end

    // Measure each conversion from the window's opening to VALID
    // The window is INTEG in integrate mode and TRACK in peak mode.
    always @(posedge integ or posedge track)
        v_before = vout;

    initial begin
        if (!$value$plusargs("conversions=%s", list))
            $fatal(1, "conversion tb: no list of conversions (+conversions=FILE)");
        handle = $fopen(list, "r");
        if (handle == 0)
            $fatal(1, "conversion tb: cannot open %s", list);

        amplitude = 0.0;
        rst_n = 1'b0;
        pd = 1'b0;
        start = 1'b0;
        periods = 4'd4;
        mode = 1'b0;
        #(3 * PERIOD_NS + 10.0);
        rst_n = 1'b1;
        wait (ready);
        $display("conversion tb: ready at %.1f ns", $realtime);

        // one conversion a line: periods, differential peak-to-peak volts and mode (0 integrate, 1 peak)
        count = 0;
        while ($fgets(line, handle)) begin
            code = $sscanf(line, "%d %f %d %s", wanted_periods, wanted_vpp, wanted_mode, rest);
            if (code != 3 || wanted_mode < 0 || wanted_mode > 1)
                $fatal(1, "conversion tb: garbled line %0d: %s", count + 1, line);
            @(posedge clk);
            #1;
            periods = wanted_periods[3:0];
            mode = wanted_mode[0];
            amplitude = wanted_vpp / 2.0;
            start = 1'b1;
            @(posedge valid);
            #1;
            $display("conversion periods = %0d vpp = %.6f mode = %0d change = %.9f", wanted_periods, wanted_vpp,
                     wanted_mode, vout - v_before);
            start = 1'b0;
            count++;
            repeat (2) @(posedge clk);
        end
        $fclose(handle);
        if (count == 0)
            $fatal(1, "conversion tb: %s lists no conversion", list);
        $display("conversion tb: %0d conversions", count);
        $finish;
    end

endmodule
