// ---------------------------------------------------------------------------
// trim_sar.sv
// Power-up offset trim search for twiller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [6:0] trim,
    output logic       loop_open,
    output logic       fire,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Timing in clock cycles
    // ------------------------------------------------------------------------

    localparam int SETTLE_CYCLES = 16;
    localparam int CLOSED_CYCLES = 4;
    localparam int OPEN_CYCLES   = 12;
    localparam int BIT_CYCLES    = CLOSED_CYCLES + OPEN_CYCLES;
    localparam int COUNT_WIDTH   = $clog2(SETTLE_CYCLES > BIT_CYCLES ? SETTLE_CYCLES : BIT_CYCLES);

    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] CLOSED_LAST = COUNT_WIDTH'(CLOSED_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] FIRE_START  = COUNT_WIDTH'(BIT_CYCLES - 2);
    localparam logic [COUNT_WIDTH-1:0] BIT_LAST    = COUNT_WIDTH'(BIT_CYCLES - 1);

    localparam logic [6:0] MID_CODE = 7'b100_0000;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        FINISHED
    } phase_t;

    phase_t                 phase;
    logic [COUNT_WIDTH-1:0] count;
    logic [6:0]             trial_bit;

    // The latch fires in the last open cycle and holds comp, so the decision
    // is taken on the edge that closes the loop and loads the next trial.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            phase     <= SETTLE;
            count     <= '0;
            trial_bit <= MID_CODE;
            trim      <= MID_CODE;
            loop_open <= 1'b0;
            fire      <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (phase)
                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == SETTLE_LAST) begin
                        count <= '0;
                        phase <= SEARCH;
                    end
                end

                SEARCH: begin
                    count <= count + 1'b1;
                    if (count == CLOSED_LAST) loop_open <= 1'b1;
                    if (count == FIRE_START)  fire      <= 1'b1;

                    if (count == BIT_LAST) begin
                        count     <= '0;
                        loop_open <= 1'b0;
                        fire      <= 1'b0;
                        trim      <= (comp ? trim : trim & ~trial_bit) | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0]) begin
                            phase <= FINISHED;
                            done  <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
