// Calibration sequencer around the real-number model, self-checking

`timescale 1ns / 1fs

module cal_seq_tb;

    parameter PARAMETER_FILE = "tests/cases/model_known.par";
    parameter int WAKE_CYCLES = 200;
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
    // two synchroniser edges and the idle state before the wake count
    localparam int START_EDGES = 3;
    localparam int START_TO_DONE = START_EDGES + WAKE_CYCLES + SETTLE_CYCLES + TRACK_CYCLES + HOLD_CYCLES;
    localparam real START_LIMIT_NS = 25000.0;

    logic clk, rst_n, enable, cal, range;
    wire range_sel, short, track, track_n, sense_en, busy, done;
    real inp, inn, vctrl, vdd, offset;
    wire real voutp, voutn;

    // The sequencer keeps its own counts, so the checks hold the RTL as delivered to the ones above.
    vga_cal_seq sequencer (
        .clk(clk), .rst_n(rst_n), .enable(enable), .cal(cal), .range(range), .range_sel(range_sel),
        .short(short), .track(track), .track_n(track_n), .sense_en(sense_en), .busy(busy), .done(done)
    );

    vga_model #(
        .PARAMETERS(PARAMETER_FILE), .STEP_NS(1.0), .TRACK_TAU_NS(TRACK_TAU_NS),
        .HOLD_STEP(HOLD_STEP), .DRIFT_V_PER_S(DRIFT_V_PER_S)
    ) amplifier (
        .inp(inp), .inn(inn), .vctrl(vctrl), .vdd(vdd), .range(range_sel), .span(1'b0), .enable(enable), .offset(offset),
        .short(short), .track(track), .track_n(track_n), .sense_en(sense_en),
        .voutp(voutp), .voutn(voutn)
    );

    int failures, unknown_outputs;
    string case_name;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endtask

    task automatic summary;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    // A case that waits for an output that never comes ends the run, so a broken sequencer
    // cannot hang the bench.
    initial begin
        string seen;
        forever begin
            seen = case_name;
            #(8 * PERIOD_NS * (LONGEST_CYCLES + 10));
            if (case_name == seen) begin
                fail("no progress, the run ends here");
                summary();
            end
        end
    end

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

    // The gated clock inside the sequencer must stay still while enable is low.
    always @(posedge sequencer.gated_clk)
        if (enable !== 1'b1)
            fail("the clock inside the sequencer ran with enable low");

    // Outputs are sampled every 5 ns, so the rules are checked with the clock stopped too. The
    // samples sit 50 ps off the grid of the stimulus, so none of them races an input change.
    bit reset_seen, unknown_now;
    bit [6:0] broken;
    initial begin
        #0.05;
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
                    rule(0, short == sense_en && (busy || !short), "short and sense_en differ or are on while not busy");
                    rule(1, track_n == !track, "track_n is not the inverse of track");
                    rule(2, track || short || done, "track open in reset or in the wake count");
                    rule(3, range_sel == (busy || range), "range_sel is neither high while busy nor the range pin");
                    rule(4, !(done && busy), "done while busy");
                    rule(5, !(done && track), "track while done");
                    rule(6, (rst_n && enable) || {short, track, busy, done} == 4'b0100,
                         "outputs left their reset levels while rst_n or enable is low");
                end
            end
        end
    end

    task automatic rule(input int index, input bit holds, input string message);
        if (!holds && !broken[index])
            fail(message);
        broken[index] = !holds;
    endtask

    // phase edges of the latest calibration and the latest start, in clock edges
    int busy_rise, short_rise, track_rise, track_fall, short_fall, busy_fall, done_rise, calibrations, checked;
    int start_edge;
    real start_ns, done_ns;
    always @(posedge busy) begin
        busy_rise = edges;
        calibrations++;
    end
    always @(posedge short) short_rise = edges;
    always @(posedge track) track_rise = edges;
    always @(negedge track) track_fall = edges;
    always @(negedge short) short_fall = edges;
    always @(negedge busy) busy_fall = edges;
    always @(posedge done) begin
        done_rise = edges;
        done_ns = $realtime;
    end
    always @(posedge (rst_n && enable)) begin
        start_edge = edges;
        start_ns = $realtime;
    end

    // Wait for one whole calibration and check its phases, or see that none starts. A calibration
    // after a start (woken) begins with the wake count and is timed from the start.
    task automatic calibration(input bit required, input bit woken = 0);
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
        if (short_rise - busy_rise != (woken ? WAKE_CYCLES : 0))
            fail($sformatf("the wake count took %0d cycles, not %0d", short_rise - busy_rise, woken ? WAKE_CYCLES : 0));
        if (track_rise - short_rise != SETTLE_CYCLES)
            fail($sformatf("settle took %0d cycles, not %0d", track_rise - short_rise, SETTLE_CYCLES));
        if (track_fall - track_rise != TRACK_CYCLES)
            fail($sformatf("track took %0d cycles, not %0d", track_fall - track_rise, TRACK_CYCLES));
        if (short_fall - track_fall != HOLD_CYCLES)
            fail($sformatf("the short outlasted track by %0d cycles, not %0d", short_fall - track_fall, HOLD_CYCLES));
        if (busy_fall != short_fall)
            fail("busy and the short did not fall together");
        if (done !== 1'b1 || done_rise != busy_fall)
            fail("done did not rise as busy fell");
        if (busy_fall - busy_rise > LONGEST_CYCLES)
            fail($sformatf("the calibration took %0d cycles", busy_fall - busy_rise));
        if (woken) begin
            $display("case %s: start to done %0d clock edges, %.1f periods", case_name,
                     done_rise - start_edge, (done_ns - start_ns) / PERIOD_NS);
            if (done_rise - start_edge != START_TO_DONE)
                fail($sformatf("done rose %0d clock edges after the start, not %0d", done_rise - start_edge, START_TO_DONE));
        end
    endtask

    // Time from a start to done, for cases whose clock ran throughout.
    task automatic start_time_limit;
        if (done_ns - start_ns > START_LIMIT_NS)
            fail($sformatf("done rose %.1f ns after the start, over %.1f ns", done_ns - start_ns, START_LIMIT_NS));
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
        if ({short, track, track_n, sense_en, busy, done} !== 6'b010000)
            fail($sformatf("outputs short %b track %b track_n %b sense_en %b busy %b done %b in reset",
                           short, track, track_n, sense_en, busy, done));
    endtask

    // Power down off a clock edge, check the reset levels and the outputs at vss, and keep the
    // clock running for a while so that a leak through the clock gate would show.
    task automatic power_down;
        #(0.3 * PERIOD_NS);
        enable = 0;
        #1;
        idle_outputs();
        #(3 * PERIOD_NS);
        if (voutp != 0.0 || voutn != 0.0)
            fail($sformatf("outputs at %.4f and %.4f V with enable low, not at vss", voutp, voutn));
        #(40 * PERIOD_NS);
        idle_outputs();
        checked = calibrations;
    endtask

    // Wake and calibrate afresh. Halfway through the wake count the held correction must be gone,
    // so the output reads the whole offset with the input quiet.
    task automatic wake_and_calibrate;
        real reading;
        inp = 0.5 * vdd;
        inn = 0.5 * vdd;
        @(negedge clk) enable = 1;
        wait (busy === 1'b1);
        #(0.5 * WAKE_CYCLES * PERIOD_NS);
        reading = voutp - voutn;
        if (short !== 1'b0 || track !== 1'b1)
            fail("not in the wake count halfway through it");
        if (reading > offset + 0.5 * LIMIT_V || reading < offset - 0.5 * LIMIT_V)
            fail($sformatf("the output reads %.4f mV in the wake count, not the whole offset of %.4f mV",
                           1e3 * reading, 1e3 * offset));
        signal();
        calibration(1, 1);
        start_time_limit();
        residual(LIMIT_V, "residual");
    endtask

    // wait until the sequencer is a few cycles into a phase
    localparam int WAKE = 0, SETTLE = 1, TRACK = 2, HOLD = 3, DONE = 4;
    string phase_names [0:4] = '{"wake", "settle", "track", "hold", "done"};

    task automatic enter(input int phase);
        case (phase)
            WAKE: wait (busy === 1'b1 && short === 1'b0);
            SETTLE: wait (short === 1'b1 && track === 1'b0);
            TRACK: wait (short === 1'b1 && track === 1'b1);
            HOLD: begin
                wait (short === 1'b1 && track === 1'b1);
                wait (track === 1'b0);
            end
            default: wait (done === 1'b1);
        endcase
        repeat (5) @(posedge clk);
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
        enable = 1;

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
        calibration(1, 1);
        start_time_limit();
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
        calibration(1, 1);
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
        calibration(1, 1);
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
        calibration(1, 1);
        residual(LIMIT_V, "residual");

        // power-down in every phase, each woken into a fresh calibration of another offset
        for (int phase = WAKE; phase <= DONE; phase++) begin
            case_name = {"enable_low_in_", phase_names[phase]};
            offset = offsets[phase];
            if (phase == WAKE) begin
                @(negedge clk) enable = 0;
                #(3 * PERIOD_NS);
                @(negedge clk) enable = 1;
            end else if (phase != DONE)
                @(negedge clk) pulse_cal(3 * PERIOD_NS);
            enter(phase);
            power_down();
            wake_and_calibrate();
        end

        case_name = "enable_with_clock_stopped";
        offset = -33e-3;
        power_down();
        wait (clk == 0);
        clock_on = 0;
        #1000;
        enable = 1;
        #2000;
        idle_outputs();
        if (calibrations != checked)
            fail("a calibration started with the clock stopped");
        clock_on = 1;
        inp = 0.5 * vdd;
        inn = 0.5 * vdd;
        calibration(1, 1);
        residual(LIMIT_V, "residual");

        case_name = "released_together";
        offset = 28e-3;
        @(negedge clk) begin
            rst_n = 0;
            enable = 0;
        end
        #(10 * PERIOD_NS);
        idle_outputs();
        checked = calibrations;
        @(negedge clk) begin
            rst_n = 1;
            enable = 1;
        end
        calibration(1, 1);
        start_time_limit();
        residual(LIMIT_V, "residual");

        case_name = "enable_released_before_rst_n";
        offset = -17e-3;
        @(negedge clk) begin
            rst_n = 0;
            enable = 0;
        end
        #(10 * PERIOD_NS);
        @(negedge clk) enable = 1;
        #(30 * PERIOD_NS);
        idle_outputs();
        checked = calibrations;
        @(negedge clk) rst_n = 1;
        calibration(1, 1);
        start_time_limit();
        residual(LIMIT_V, "residual");

        case_name = "rst_n_released_before_enable";
        offset = 9e-3;
        @(negedge clk) begin
            rst_n = 0;
            enable = 0;
        end
        #(10 * PERIOD_NS);
        @(negedge clk) rst_n = 1;
        #(30 * PERIOD_NS);
        idle_outputs();
        checked = calibrations;
        @(negedge clk) enable = 1;
        calibration(1, 1);
        start_time_limit();
        residual(LIMIT_V, "residual");

        case_name = "summary";
        #1000;
        summary();
    end

endmodule
