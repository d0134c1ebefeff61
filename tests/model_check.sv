// Known gains of the model from tests/cases/model_known.par, and its pin reports

`timescale 1ns / 1fs

module model_check;

    parameter PARAMETER_FILE = "tests/cases/model_known.par";

    real inp, inn, vctrl, vdd;
    logic range, span, enable;
    wire real voutp, voutn;

    vga_model #(.PARAMETERS(PARAMETER_FILE)) dut (
        .inp(inp), .inn(inn), .vctrl(vctrl), .vdd(vdd), .range(range), .span(span), .enable(enable),
        .offset(0.0), .short(1'b0), .track(1'b0), .track_n(1'b1), .sense_en(1'b0),
        .voutp(voutp), .voutn(voutn)
    );

    task automatic compare(input string name, input real got, input real want);
        if (got > want - 1e-7 && got < want + 1e-7)
            $display("ok %s", name);
        else
            $display("FAIL %s got %.9f want %.9f", name, got, want);
    endtask

    initial begin
        vdd = 1.8;
        vctrl = 0.75;
        range = 1;
        span = 0;
        enable = 1;
        inp = 0.9;
        inn = 0.9;
        #10;
        compare("balanced_input", voutp - voutn, 0.0);
        compare("common_mode", 0.5 * (voutp + voutn), 0.9);

        // 10 mV in, V3 - V4 = 0.055 V between the 0.5 and 1.0 V rows, 4 mS x 0.055 V
        inp = 0.905;
        inn = 0.895;
        #10;
        compare("gain_high_mid_row", voutp - voutn, 2.2e-3);
        range = 0;
        #10;
        compare("gain_low_mid_row", voutp - voutn, 0.55e-3);
        range = 1;
        vctrl = 1.8;
        #10;
        compare("gain_high_top_row", voutp - voutn, 6.4e-3);
        vctrl = 0.3;
        #10;
        compare("gain_high_knot", voutp - voutn, 0.4e-3);

        // the shunts divide the input by four
        vctrl = 0.75;
        span = 1;
        #10;
        compare("gain_high_span", voutp - voutn, 0.55e-3);
        span = 0;

        // powered down, both outputs at vss
        enable = 0;
        #10;
        compare("powered_down_voutp", voutp, 0.0);
        compare("powered_down_voutn", voutn, 0.0);
        enable = 1;

        // each must give one report
        vctrl = 2.0;
        #10;
        vctrl = 0.75;
        #10;
        vctrl = -0.1;
        #10;
        vctrl = 0.75;
        inp = 1.95;
        #10;
        $finish;
    end

endmodule
