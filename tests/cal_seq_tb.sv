// Calibration sequencer around the real-number model, self-checking

`timescale 1ns / 1fs

module cal_seq_tb;

    parameter PARAMETER_FILE = "tests/cases/model_known.par";
    parameter int SETTLE_CYCLES = 40;
    parameter int TRACK_CYCLES = 200;
    parameter int HOLD_CYCLES = 20;
    parameter real PERIOD_NS = 50.0;
    parameter real TRACK_TAU_NS = 1000.0;
    parameter real HOLD_STEP = 0.014;
    parameter real DRIFT_V_PER_S = 0.1;

    localparam real LIMIT_V = 2e-3;
    localparam int LONGEST_CYCLES = 500;
    localparam real SIGNAL_V = 0.2;

    logic clk, rst_n, cal, range;
    wire range_sel, short, track, track_n, sense_en, busy, done;
    real inp, inn, vctrl, vdd, offset;
    wire real voutp, voutn;

    vga_cal_seq #(
        .SETTLE_CYCLES(SETTLE_CYCLES), .TRACK_CYCLES(TRACK_CYCLES), .HOLD_CYCLES(HOLD_CYCLES)
    ) sequencer (
        .clk(clk), .rst_n(rst_n), .cal(cal), .range(range), .range_sel(range_sel),
        .short(short), .track(track), .track_n(track_n), .sense_en(sense_en), .busy(busy), .done(done)
    );

    vga_model #(
        .PARAMETERS(PARAMETER_FILE), .STEP_NS(1.0), .TRACK_TAU_NS(TRACK_TAU_NS),
        .HOLD_STEP(HOLD_STEP), .DRIFT_V_PER_S(DRIFT_V_PER_S)
    ) amplifier (
        .inp(inp), .inn(inn), .vctrl(vctrl), .vdd(vdd), .range(range_sel), .span(1'b0), .offset(offset),
        .short(short), .track(track), .track_n(track_n), .sense_en(sense_en),
        .voutp(voutp), .voutn(voutn)
    );

    int failures, unknown_outputs;
    string case_name;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endtask

    // clock, stopped and restarted by the cases
    bit clock_on;
    int edges;
    initial begin
        clk = 0;
        forever begin
            #(PERIOD_NS / 2.0);
            if (clock_on)
                clk = !clk;
        end
    end
    always @(posedge clk)
        edges++;

    // Outputs are sampled every 5 ns, so the rules are checked with the clock stopped too.
    bit reset_seen, unknown_now;
    bit [4:0] broken;
    initial begin
        forever begin
            #5;
            if (reset_seen) begin
                // Icarus 13 gives 1 for $isunknown of any concatenation, so the reduction XOR stands in.
                if ((^{range_sel, short, track, track_n, sense_en, busy, done}) === 1'bx) begin
                    if (!unknown_now)
                        $display("FAIL %s: unknown output, range_sel %b short %b track %b track_n %b sense_en %b busy %b done %b",
                                 case_name, range_sel, short, track, track_n, sense_en, busy, done);
                    unknown_outputs += !unknown_now;
                    unknown_now = 1;
                end else begin
                    unknown_now = 0;
                    rule(0, short == busy && sense_en == busy, "short and sense_en differ from busy");
                    rule(1, track_n == !track, "track_n is not the inverse of track");
                    rule(2, !track || short, "track without the short");
                    rule(3, range_sel == (busy || range), "range_sel is neither high while busy nor the range pin");
                    rule(4, !(done && busy), "done while busy");
                end
            end
        end
    end

    task automatic rule(input int index, input bit holds, input string message);
        if (!holds && !broken[index])
            fail(message);
        broken[index] = !holds;
    endtask

    // phase edges of the latest calibration, in clock edges
    int busy_rise, track_rise, track_fall, busy_fall, done_rise, calibrations, checked;
    always @(posedge busy) begin
        busy_rise = edges;
        calibrations++;
    end
    always @(posedge track) track_rise = edges;
    always @(negedge track) track_fall = edges;
    always @(negedge busy) busy_fall = edges;
    always @(posedge done) done_rise = edges;

    // Wait for one whole calibration and check its phases, or see that none starts.
    task automatic calibration(input bit required);
        fork
            wait (busy === 1'b1);
            #(4 * PERIOD_NS * (LONGEST_CYCLES + 10));
        join_any
        disable fork;
        if (busy !== 1'b1) begin
            if (required)
                fail("no calibration started");
            return;
        end
        fork
            wait (busy === 1'b0);
            #(4 * PERIOD_NS * (LONGEST_CYCLES + 10));
        join_any
        disable fork;
        if (busy !== 1'b0) begin
            fail("the calibration never ended");
            return;
        end
        #1;
        if (calibrations != checked + 1)
            fail($sformatf("%0d calibrations ran, one expected", calibrations - checked));
        checked = calibrations;
        if (track_rise - busy_rise != SETTLE_CYCLES)
            fail($sformatf("settle took %0d cycles, not %0d", track_rise - busy_rise, SETTLE_CYCLES));
        if (track_fall - track_rise != TRACK_CYCLES)
            fail($sformatf("track took %0d cycles, not %0d", track_fall - track_rise, TRACK_CYCLES));
        if (busy_fall - track_fall != HOLD_CYCLES)
            fail($sformatf("the short outlasted track by %0d cycles, not %0d", busy_fall - track_fall, HOLD_CYCLES));
        if (done !== 1'b1 || done_rise != busy_fall)
            fail("done did not rise as busy fell");
        if (busy_fall - busy_rise > LONGEST_CYCLES)
            fail($sformatf("the calibration took %0d cycles", busy_fall - busy_rise));
    endtask

    // output offset with the input difference taken away, in the range that range_sel selects
    task automatic residual(input real limit, input string label);
        real reading;
        inp = 0.5 * vdd;
        inn = 0.5 * vdd;
        #300;
        reading = voutp - voutn;
        signal();
        $display("case %s: %s %.4f mV for %.1f mV", case_name, label, 1e3 * reading, 1e3 * offset);
        if (reading > limit || reading < -limit)
            fail($sformatf("%s %.4f mV, beyond %.2f mV", label, 1e3 * reading, 1e3 * limit));
    endtask

    task automatic signal;
        inp = 0.5 * vdd + 0.5 * SIGNAL_V;
        inn = 0.5 * vdd - 0.5 * SIGNAL_V;
    endtask

    task automatic pulse_cal(input real width_ns);
        cal = 1;
        #(width_ns);
        cal = 0;
    endtask

    task automatic idle_outputs;
        if ({short, track, track_n, sense_en, busy, done} !== 6'b001000)
            fail($sformatf("outputs short %b track %b track_n %b sense_en %b busy %b done %b in reset",
                           short, track, track_n, sense_en, busy, done));
    endtask

    real offsets [0:5] = '{40e-3, -40e-3, 22e-3, -22e-3, 5e-3, -1e-3};

    initial begin
        vdd = 1.8;
        vctrl = 1.3;
        range = 1;
        cal = 0;
        offset = offsets[0];
        inp = 0.5 * vdd;
        inn = 0.5 * vdd;
        clock_on = 1;
        rst_n = 1;

        case_name = "reset_at_power_up";
        #0.2;
        rst_n = 0;
        reset_seen = 1;
        #3;
        idle_outputs();
        #300;
        if (voutp - voutn > offset + 1e-4 || voutp - voutn < offset - 1e-4)
            fail($sformatf("the model's output offset reads %.4f mV, not the one set", 1e3 * (voutp - voutn)));
        signal();
        #(4 * PERIOD_NS);
        @(negedge clk) rst_n = 1;
        calibration(1);
        residual(LIMIT_V, "residual");

        // offsets of both signs, each calibrated by a cal pulse
        foreach (offsets[index]) begin
            case_name = $sformatf("offset_%0d", index);
            offset = offsets[index];
            #1000;
            @(negedge clk) pulse_cal(3 * PERIOD_NS);
            calibration(1);
            #2000;
            residual(LIMIT_V, "residual");
        end

        case_name = "cal_while_busy";
        offset = -30e-3;
        @(negedge clk) pulse_cal(3 * PERIOD_NS);
        #(PERIOD_NS * (SETTLE_CYCLES + TRACK_CYCLES / 2));
        pulse_cal(3 * PERIOD_NS);
        calibration(1);
        calibration(0);
        residual(LIMIT_V, "residual");

        case_name = "cal_held_through_done";
        offset = 15e-3;
        @(negedge clk) cal = 1;
        calibration(1);
        #(20 * PERIOD_NS);
        cal = 0;
        calibration(0);
        residual(LIMIT_V, "residual");

        case_name = "low_range_pin";
        range = 0;
        offset = 35e-3;
        @(negedge clk) pulse_cal(3 * PERIOD_NS);
        calibration(1);
        residual(LIMIT_V / 4.0, "residual in the low range");
        range = 1;
        residual(LIMIT_V, "residual in the high range");

        case_name = "cal_with_clock_stopped";
        offset = -25e-3;
        #(2 * PERIOD_NS);
        wait (clk == 0);
        clock_on = 0;
        #2000;
        cal = 1;
        #2000;
        if (busy !== 1'b0 || done !== 1'b1)
            fail("the outputs moved with the clock stopped");
        clock_on = 1;
        calibration(1);
        cal = 0;
        residual(LIMIT_V, "residual");

        case_name = "clock_stopped_in_track";
        offset = 33e-3;
        @(negedge clk) pulse_cal(3 * PERIOD_NS);
        #(PERIOD_NS * (SETTLE_CYCLES + TRACK_CYCLES / 2));
        wait (clk == 0);
        clock_on = 0;
        #5000;
        if (track !== 1'b1)
            fail("track ended with the clock stopped");
        clock_on = 1;
        calibration(1);
        residual(LIMIT_V, "residual");

        case_name = "short_cal_between_edges";
        offset = -12e-3;
        @(posedge clk) #(0.2 * PERIOD_NS);
        pulse_cal(0.5 * PERIOD_NS);
        calibration(0);
        if (calibrations != checked)
            fail("a cal pulse that no clock edge saw started a calibration");

        case_name = "short_cal_over_one_edge";
        @(posedge clk) #(0.2 * PERIOD_NS);
        pulse_cal(1.5 * PERIOD_NS);
        calibration(1);
        residual(LIMIT_V, "residual");

        case_name = "reset_in_track";
        offset = 38e-3;
        @(negedge clk) pulse_cal(3 * PERIOD_NS);
        #(PERIOD_NS * (SETTLE_CYCLES + TRACK_CYCLES / 2));
        #(0.3 * PERIOD_NS);
        rst_n = 0;
        #1;
        idle_outputs();
        #(3 * PERIOD_NS);
        idle_outputs();
        checked = calibrations;
        @(negedge clk) rst_n = 1;
        calibration(1);
        residual(LIMIT_V, "residual");

        case_name = "reset_in_hold";
        offset = -38e-3;
        @(negedge clk) pulse_cal(3 * PERIOD_NS);
        wait (track === 1'b1);
        wait (track === 1'b0);
        #(PERIOD_NS * HOLD_CYCLES / 2);
        rst_n = 0;
        #1;
        idle_outputs();
        #(2 * PERIOD_NS);
        checked = calibrations;
        @(negedge clk) rst_n = 1;
        calibration(1);
        residual(LIMIT_V, "residual");

        case_name = "reset_with_clock_stopped";
        offset = 20e-3;
        wait (clk == 0);
        clock_on = 0;
        #1000;
        rst_n = 0;
        #1;
        idle_outputs();
        #1000;
        rst_n = 1;
        #1000;
        idle_outputs();
        clock_on = 1;
        calibration(1);
        residual(LIMIT_V, "residual");

        case_name = "summary";
        #1000;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
