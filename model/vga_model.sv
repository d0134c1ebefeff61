// Real-number model of the variable-gain IF amplifier at one corner.
// The control voltage is looked up in the control interface's table to give V3 and V4,
// the four composite cells follow the square law Keq/2 (G - S - VTeq)^2 with the gates at
// vdd plus the AC-coupled input, whose gain and corner depend on the span pin, and the product current, Keq (V1 - V2)(V3 - V4) in size, is bent by
// (1 - c3 (V1 - V2)^2), scaled by R m of the selected range and passed through one pole.
// An output offset and its calibration are currents into the loads: short joins V1 and V2, the
// correction follows the output with the loop's time constant while the memory tracks, and it takes
// a step of k times itself at hold and drifts after it.
// With enable low both outputs sit at vss and the correction is lost, because the memory gates go to
// vdd. They go there too while track is closed with the sense amplifier off, as through the wake count.
// Every parameter comes from the file that tcl/model.tcl fits at the corner, the calibration's from the bench.

`timescale 1ns / 1fs

module vga_model #(
    parameter PARAMETERS = "vga_model.par",
    parameter real STEP_NS = 0.1,
    parameter int TABLE_SIZE = 1024,
    parameter real TRACK_TAU_NS = 1000.0,
    parameter real HOLD_STEP = 0.0,
    parameter real DRIFT_V_PER_S = 0.0
) (
    input real inp,
    input real inn,
    input real vctrl,
    input real vdd,
    input logic range,
    input logic span,
    input logic enable,
    input real offset,
    input logic short,
    input logic track,
    input logic track_n,
    input logic sense_en,
    output real voutp,
    output real voutn
);

    real fit_vdd, keq, vteq, c3, rm_high, rm_low, pole_hz;
    real input_gain, input_corner_hz, input_gain_span, input_corner_span_hz, output_cm;
    real table_control [0:TABLE_SIZE-1];
    real table_v3 [0:TABLE_SIZE-1];
    real table_v4 [0:TABLE_SIZE-1];
    int table_rows;

    real pole_decay, input_decay, input_decay_span, decay, coupling;
    real input_mean_p, input_mean_n;
    real output_difference;
    real v1, v2, v3, v4, product, control_used;
    bit looked_up;
    real track_gain, correction, rm;
    bit memory_closed, held;

    // parameter file
    task automatic load;
        int file, count, found;
        string line, key;
        real a, b, c;
        bit blank;
        reg [8*512-1:0] buffer;
        found = 0;
        table_rows = 0;
        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "vga_model: cannot open the parameter file %s", PARAMETERS);
        while (!$feof(file)) begin
            // Icarus 12 reads lines into a vector only
            buffer = 0;
            count = $fgets(buffer, file);
            line = buffer;
            // blank and comment lines; no continue, which Icarus 12 lacks
            blank = count == 0 || line.len() < 2 || line[0] == "#";
            if (!blank)
                blank = $sscanf(line, "%s", key) != 1;
            if (blank) begin
            end else if (key == "table") begin
                if ($sscanf(line, "%s %f %f %f", key, a, b, c) != 4)
                    $fatal(1, "vga_model: bad table row in %s: %s", PARAMETERS, line);
                if (table_rows == TABLE_SIZE)
                    $fatal(1, "vga_model: %s holds more than %0d table rows", PARAMETERS, TABLE_SIZE);
                if (table_rows > 0 && a <= table_control[table_rows-1])
                    $fatal(1, "vga_model: table rows of %s must rise in vctrl (%f after %f)",
                           PARAMETERS, a, table_control[table_rows-1]);
                table_control[table_rows] = a;
                table_v3[table_rows] = b;
                table_v4[table_rows] = c;
                table_rows++;
            end else begin
                if ($sscanf(line, "%s %f", key, a) != 2)
                    $fatal(1, "vga_model: bad line in %s: %s", PARAMETERS, line);
                if (key == "vdd") fit_vdd = a;
                else if (key == "keq") keq = a;
                else if (key == "vteq") vteq = a;
                else if (key == "c3") c3 = a;
                else if (key == "rm_high") rm_high = a;
                else if (key == "rm_low") rm_low = a;
                else if (key == "pole_hz") pole_hz = a;
                else if (key == "input_gain") input_gain = a;
                else if (key == "input_corner_hz") input_corner_hz = a;
                else if (key == "input_gain_span") input_gain_span = a;
                else if (key == "input_corner_span_hz") input_corner_span_hz = a;
                else if (key == "output_cm") output_cm = a;
                else $fatal(1, "vga_model: unknown parameter %s in %s", key, PARAMETERS);
                found++;
            end
        end
        $fclose(file);
        if (found != 12)
            $fatal(1, "vga_model: %s sets %0d of the 12 parameters", PARAMETERS, found);
        if (table_rows < 2)
            $fatal(1, "vga_model: %s holds %0d table rows", PARAMETERS, table_rows);
        if (table_control[0] > 0.0 || table_control[table_rows-1] < fit_vdd)
            $fatal(1, "vga_model: the table of %s spans %f to %f V, not 0 to vdd",
                   PARAMETERS, table_control[0], table_control[table_rows-1]);
        if (pole_hz <= 0.0 || input_corner_hz <= 0.0 || input_corner_span_hz <= 0.0 || keq <= 0.0)
            $fatal(1, "vga_model: %s has a pole, input corner or Keq that is not positive", PARAMETERS);
    endtask

    // control table, linear between rows
    task automatic look_up(input real control, output real high_side, output real low_side);
        int row;
        real share;
        if (control <= table_control[0]) begin
            high_side = table_v3[0];
            low_side = table_v4[0];
        end else if (control >= table_control[table_rows-1]) begin
            high_side = table_v3[table_rows-1];
            low_side = table_v4[table_rows-1];
        end else begin
            row = 1;
            while (table_control[row] < control)
                row++;
            share = (control - table_control[row-1]) / (table_control[row] - table_control[row-1]);
            high_side = table_v3[row-1] + share * (table_v3[row] - table_v3[row-1]);
            low_side = table_v4[row-1] + share * (table_v4[row] - table_v4[row-1]);
        end
    endtask

    function automatic real cell_current(input real gate, input real source);
        real overdrive;
        overdrive = gate - source - vteq;
        return overdrive > 0.0 ? 0.5 * keq * overdrive * overdrive : 0.0;
    endfunction

    // pin checks, one report per excursion
    bit control_out, positive_out, negative_out, supply_off, range_unknown, span_unknown, enable_unknown, switch_unknown;

    task automatic check_pins;
        if (vctrl < 0.0 || vctrl > vdd) begin
            if (!control_out)
                $error("vga_model: vctrl = %.4f V lies outside the supply (0 to %.4f V), the table's end is used", vctrl, vdd);
            control_out = 1;
        end else
            control_out = 0;
        if (inp < 0.0 || inp > vdd) begin
            if (!positive_out)
                $error("vga_model: inp = %.4f V lies outside the supply (0 to %.4f V)", inp, vdd);
            positive_out = 1;
        end else
            positive_out = 0;
        if (inn < 0.0 || inn > vdd) begin
            if (!negative_out)
                $error("vga_model: inn = %.4f V lies outside the supply (0 to %.4f V)", inn, vdd);
            negative_out = 1;
        end else
            negative_out = 0;
        if (vdd < fit_vdd - 0.01 || vdd > fit_vdd + 0.01) begin
            if (!supply_off)
                $error("vga_model: vdd = %.4f V, but %s was fitted at %.4f V", vdd, PARAMETERS, fit_vdd);
            supply_off = 1;
        end else
            supply_off = 0;
        if (range !== 1'b0 && range !== 1'b1) begin
            if (!range_unknown)
                $error("vga_model: range is %b, the low range is used", range);
            range_unknown = 1;
        end else
            range_unknown = 0;
        if (span !== 1'b0 && span !== 1'b1) begin
            if (!span_unknown)
                $error("vga_model: span is %b, the narrow span is used", span);
            span_unknown = 1;
        end else
            span_unknown = 0;
        if (enable !== 1'b0 && enable !== 1'b1) begin
            if (!enable_unknown)
                $error("vga_model: enable is %b, the amplifier is taken as powered down", enable);
            enable_unknown = 1;
        end else
            enable_unknown = 0;
        if (^{short, track, track_n, sense_en} === 1'bx || track === track_n) begin
            if (!switch_unknown)
                $error("vga_model: short %b, track %b, track_n %b, sense_en %b, the memory is taken as open",
                       short, track, track_n, sense_en);
            switch_unknown = 1;
        end else
            switch_unknown = 0;
    endtask

    // The filters are exact for inputs held over one step, so STEP_NS only sets the sampling.
    initial begin
        load();
        pole_decay = $exp(-2.0 * 3.14159265358979 * pole_hz * STEP_NS * 1e-9);
        input_decay = $exp(-2.0 * 3.14159265358979 * input_corner_hz * STEP_NS * 1e-9);
        input_decay_span = $exp(-2.0 * 3.14159265358979 * input_corner_span_hz * STEP_NS * 1e-9);
        track_gain = 1.0 - $exp(-STEP_NS / TRACK_TAU_NS);
        output_difference = 0.0;
        correction = 0.0;
        voutp = output_cm;
        voutn = output_cm;
        #0;
        input_mean_p = inp;
        input_mean_n = inn;
        forever begin
            #(STEP_NS);
            check_pins();

            // input coupling, high-pass about the gate bias at vdd, divided by the shunts with span at 1
            decay = span === 1'b1 ? input_decay_span : input_decay;
            coupling = span === 1'b1 ? input_gain_span : input_gain;
            input_mean_p = decay * input_mean_p + (1.0 - decay) * inp;
            input_mean_n = decay * input_mean_n + (1.0 - decay) * inn;
            v1 = vdd + coupling * (inp - input_mean_p);
            v2 = vdd + coupling * (inn - input_mean_n);
            if (short === 1'b1) begin
                v1 = 0.5 * (v1 + v2);
                v2 = v1;
            end

            // four cells into outa and outb
            if (!looked_up || vctrl != control_used) begin
                look_up(vctrl, v3, v4);
                control_used = vctrl;
                looked_up = 1;
            end
            product = (cell_current(v1, v3) + cell_current(v2, v4) - cell_current(v1, v4) - cell_current(v2, v3))
                      * (1.0 - c3 * (v1 - v2) * (v1 - v2));

            // offset memory: track, step at hold, then drift
            if (enable !== 1'b1) begin
                correction = 0.0;
                memory_closed = 0;
                held = 0;
            end else if (track === 1'b1 && track_n === 1'b0) begin
                if (sense_en === 1'b1)
                    correction += track_gain * output_difference;
                else
                    correction = 0.0;
                memory_closed = 1;
            end else begin
                if (memory_closed)
                    correction += HOLD_STEP * correction;
                if (memory_closed || held)
                    correction += DRIFT_V_PER_S * STEP_NS * 1e-9;
                held = held || memory_closed;
                memory_closed = 0;
            end

            // output stage and its pole, offset and correction in volts at the high range
            rm = range ? rm_high : rm_low;
            output_difference = pole_decay * output_difference
                                + (1.0 - pole_decay) * rm * (product + (offset - correction) / rm_high);
            if (enable === 1'b1) begin
                voutp = output_cm + 0.5 * output_difference;
                voutn = output_cm - 0.5 * output_difference;
            end else begin
                output_difference = 0.0;
                voutp = 0.0;
                voutn = 0.0;
            end
        end
    end

endmodule
