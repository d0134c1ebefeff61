// Offset calibration sequencer of the variable-gain amplifier.
// A rising cal, synchronised by two flops, or the release of rst_n shorts the input, turns the
// sense amplifier on and selects the high range, then tracks the correction, holds it, and waits
// for the switch charge to settle before it lets the input go and raises done.
// The phases are counted in clock periods by one counter, and a cal that rises while busy is ignored.

module vga_cal_seq #(
    parameter int SETTLE_CYCLES = 40,
    parameter int TRACK_CYCLES = 200,
    parameter int HOLD_CYCLES = 20
) (
    input  logic clk,
    input  logic rst_n,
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

    // Each output is one bit of the state, so no output can glitch on a state change.
    typedef enum logic [3:0] {
        IDLE   = 4'b0000,
        SETTLE = 4'b0001,
        TRACK  = 4'b0011,
        HOLD   = 4'b0101,
        READY  = 4'b1000
    } phase_t;

    localparam int LONGEST = SETTLE_CYCLES > TRACK_CYCLES
                             ? (SETTLE_CYCLES > HOLD_CYCLES ? SETTLE_CYCLES : HOLD_CYCLES)
                             : (TRACK_CYCLES > HOLD_CYCLES ? TRACK_CYCLES : HOLD_CYCLES);
    localparam int WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;

    phase_t phase;
    logic [WIDTH-1:0] count;
    logic [1:0] reset_sync;
    logic cal_meta, cal_sync, cal_last;
    logic running_n;
    logic start;

    // reset: asserted at once, released on the second clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign running_n = reset_sync[1];

    // cal synchroniser and its rising edge
    always_ff @(posedge clk or negedge running_n)
        if (!running_n)
            {cal_last, cal_sync, cal_meta} <= 3'b000;
        else
            {cal_last, cal_sync, cal_meta} <= {cal_sync, cal_meta, cal};

    assign start = cal_sync && !cal_last;

    // phases
    always_ff @(posedge clk or negedge running_n)
        if (!running_n) begin
            phase <= IDLE;
            count <= '0;
        end else begin
            case (phase)
                IDLE: begin
                    phase <= SETTLE;
                    count <= WIDTH'(SETTLE_CYCLES - 1);
                end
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
    assign busy = phase[0];
    assign track = phase[1];
    assign track_n = !phase[1];
    assign done = phase[3];
    assign range_sel = phase[0] || range;

endmodule
