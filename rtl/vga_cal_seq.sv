// Offset calibration sequencer of the variable-gain amplifier.
// Every start, a release of rst_n or a rising enable, first waits WAKE_CYCLES for the channel to
// wake with track held high, so the parked sense outputs charge both hold nodes to vdd. It then
// shorts the input, turns the sense amplifier on and selects the high range, tracks the correction,
// holds it, waits for the switch charge to settle and raises done. A later rising cal, synchronised
// by two flops, calibrates again without the wait. enable low resets the sequencer at once and stops
// its clock in the kit's clock-gating cell.

module vga_cal_seq #(
    parameter int WAKE_CYCLES = 200,
    parameter int SETTLE_CYCLES = 40,
    parameter int TRACK_CYCLES = 200,
    parameter int HOLD_CYCLES = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic cal,
    input  logic range,
    output logic range_sel,
    output logic short,
    output logic track,
    output logic track_n,
    output logic sense_en,
    output logic busy,
    output logic done
);

    // Each output is one bit of the state, so no output can glitch on a state change. The top bit
    // only tells hold from settle.
    typedef enum logic [4:0] {
        IDLE   = 5'b00010,
        WAKE   = 5'b00110,
        SETTLE = 5'b00101,
        TRACK  = 5'b00111,
        HOLD   = 5'b10101,
        READY  = 5'b01000
    } phase_t;

    localparam int LONGEST_PHASE = SETTLE_CYCLES > TRACK_CYCLES
                                   ? (SETTLE_CYCLES > HOLD_CYCLES ? SETTLE_CYCLES : HOLD_CYCLES)
                                   : (TRACK_CYCLES > HOLD_CYCLES ? TRACK_CYCLES : HOLD_CYCLES);
    localparam int LONGEST = WAKE_CYCLES > LONGEST_PHASE ? WAKE_CYCLES : LONGEST_PHASE;
    localparam int WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;

    phase_t phase;
    logic [WIDTH-1:0] count;
    logic gated_clk;
    logic clear_n;
    logic [1:0] reset_sync;
    logic cal_meta, cal_sync, cal_last;
    logic running_n;
    logic start;

    // The clock is gated by the enable pin alone, never by our own state, so a later start is
    // always seen. The cell's latch is open only while clk is low, so gated_clk carries no runt pulse.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

    // reset: asserted at once by rst_n or enable, released on the second clock edge
    assign clear_n = rst_n && enable;

    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign running_n = reset_sync[1];

    // cal synchroniser and its rising edge
    always_ff @(posedge gated_clk or negedge running_n)
        if (!running_n)
            {cal_last, cal_sync, cal_meta} <= 3'b000;
        else
            {cal_last, cal_sync, cal_meta} <= {cal_sync, cal_meta, cal};

    assign start = cal_sync && !cal_last;

    // phases
    always_ff @(posedge gated_clk or negedge running_n)
        if (!running_n) begin
            phase <= IDLE;
            count <= '0;
        end else begin
            case (phase)
                IDLE: begin
                    phase <= WAKE;
                    count <= WIDTH'(WAKE_CYCLES - 1);
                end
                WAKE:
                    if (count == 0) begin
                        phase <= SETTLE;
                        count <= WIDTH'(SETTLE_CYCLES - 1);
                    end else
                        count <= count - 1'b1;
                SETTLE:
                    if (count == 0) begin
                        phase <= TRACK;
                        count <= WIDTH'(TRACK_CYCLES - 1);
                    end else
                        count <= count - 1'b1;
                TRACK:
                    if (count == 0) begin
                        phase <= HOLD;
                        count <= WIDTH'(HOLD_CYCLES - 1);
                    end else
                        count <= count - 1'b1;
                HOLD:
                    if (count == 0)
                        phase <= READY;
                    else
                        count <= count - 1'b1;
                READY:
                    if (start) begin
                        phase <= SETTLE;
                        count <= WIDTH'(SETTLE_CYCLES - 1);
                    end
                default:
                    phase <= IDLE;
            endcase
        end

    // outputs
    assign short = phase[0];
    assign sense_en = phase[0];
    assign track = phase[1];
    assign track_n = !phase[1];
    assign busy = phase[2];
    assign done = phase[3];
    assign range_sel = phase[2] || range;

endmodule
