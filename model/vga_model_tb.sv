// Tone testbench of the model for tcl/model.tcl

`timescale 1ns / 1fs

module vga_model_tb;

    parameter PARAMETER_FILE = "vga_model.par";
    parameter real STEP_NS = 0.1;

    real inp, inn, vctrl, vdd;
    logic range, span;
    wire real voutp, voutn;

    vga_model #(.PARAMETERS(PARAMETER_FILE), .STEP_NS(STEP_NS)) dut (
        .inp(inp), .inn(inn), .vctrl(vctrl), .vdd(vdd), .range(range), .span(span), .enable(1'b1),
        .offset(0.0), .short(1'b0), .track(1'b0), .track_n(1'b1), .sense_en(1'b0),
        .voutp(voutp), .voutn(voutn)
    );

    localparam real PI = 3.14159265358979;
    localparam int POINTS = 256;

    int point_range [0:POINTS-1];
    int point_span [0:POINTS-1];
    real point_control [0:POINTS-1];
    real point_frequency [0:POINTS-1];
    real point_amplitude [0:POINTS-1];
    int point_count;

    real frequency, amplitude, phase;
    real now_ns;

    task automatic read_points(input string path);
        int file, level, shunt, count;
        string line;
        reg [8*512-1:0] buffer;
        real control, hertz, volts;
        point_count = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "vga_model_tb: cannot open %s", path);
        while (!$feof(file)) begin
            // Icarus 12 reads lines into a vector only, and has no continue
            buffer = 0;
            count = $fgets(buffer, file);
            line = buffer;
            if (count > 0 && line.len() >= 2 && line[0] != "#") begin
                if ($sscanf(line, "%d %d %f %f %f", level, shunt, control, hertz, volts) != 5)
                    $fatal(1, "vga_model_tb: bad point in %s: %s", path, line);
                if (point_count == POINTS)
                    $fatal(1, "vga_model_tb: %s holds more than %0d points", path, POINTS);
                point_range[point_count] = level;
                point_span[point_count] = shunt;
                point_control[point_count] = control;
                point_frequency[point_count] = hertz;
                point_amplitude[point_count] = volts;
                point_count++;
            end
        end
        $fclose(file);
        if (point_count == 0)
            $fatal(1, "vga_model_tb: %s holds no point", path);
    endtask

    // Inputs move half a step after the model samples, so the two never race.
    task automatic drive;
        inp = 0.5 * vdd + 0.5 * amplitude * $sin(phase);
        inn = 0.5 * vdd - 0.5 * amplitude * $sin(phase);
    endtask

    task automatic advance(input int steps, inout real c1, inout real s1, inout real c3, inout real s3);
        real difference;
        for (int step = 0; step < steps; step++) begin
            #(STEP_NS);
            difference = voutp - voutn;
            c1 += difference * $cos(phase);
            s1 += difference * $sin(phase);
            c3 += difference * $cos(3.0 * phase);
            s3 += difference * $sin(3.0 * phase);
            now_ns += STEP_NS;
            phase = 2.0 * PI * frequency * now_ns * 1e-9;
            drive();
        end
    endtask

    initial begin
        string points;
        int settle, window, periods, samples;
        real c1, s1, c3, s3, fundamental, third, fundamental_phase;

        if (!$value$plusargs("points=%s", points))
            $fatal(1, "vga_model_tb: give +points=FILE");
        read_points(points);

        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "vga_model_tb: give +vdd=VOLTS");
        vctrl = point_control[0];
        range = point_range[0];
        span = point_span[0];
        frequency = point_frequency[0];
        amplitude = point_amplitude[0];
        now_ns = 0.0;
        phase = 0.0;
        drive();
        #(0.5 * STEP_NS);

        for (int index = 0; index < point_count; index++) begin
            vctrl = point_control[index];
            range = point_range[index];
            span = point_span[index];
            amplitude = point_amplitude[index];
            if (point_frequency[index] != frequency)
                $fatal(1, "vga_model_tb: one run takes one frequency");
            drive();

            // The input high-pass settles once, at the first point, the output pole at every point.
            samples = $rtoi(1e9 / (frequency * STEP_NS) + 0.5);
            if ($abs(samples * STEP_NS - 1e9 / frequency) > 1e-6 * STEP_NS)
                $fatal(1, "vga_model_tb: %f Hz is not a whole number of %f ns steps", frequency, STEP_NS);
            periods = 4;
            // A span change moves the input corner, so the high-pass settles again.
            settle = index == 0 || span != point_span[index - 1] ? 2000.0 / STEP_NS : 100.0 / STEP_NS;
            c1 = 0; s1 = 0; c3 = 0; s3 = 0;
            advance(settle, c1, s1, c3, s3);
            c1 = 0; s1 = 0; c3 = 0; s3 = 0;
            window = periods * samples;
            advance(window, c1, s1, c3, s3);
            fundamental = 2.0 * $sqrt(c1 * c1 + s1 * s1) / window;
            third = 2.0 * $sqrt(c3 * c3 + s3 * s3) / window;
            fundamental_phase = $atan2(c1, s1) * 180.0 / PI;
            $display("point %0d %0d %.4f %.6g %.6g %.9g %.6f %.9g", range, span, vctrl, frequency, amplitude,
                     fundamental, fundamental_phase, third);
        end
        $finish;
    end

endmodule
