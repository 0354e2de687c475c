// SAR sequencer that finds the input-current trim code from the drift sensor's decisions.
module trim_sar #(
    parameter int SAMPLE_PERIODS = 8,
    parameter int WINDOW_PERIODS = 512  // sample plus hold, one decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decision,
    output logic [4:0] code,
    output logic       hold,
    output logic       strobe,
    output logic       swap,
    output logic       done
);

    localparam logic [4:0] RESET_CODE = 5'd16;
    localparam int COUNT_BITS = $clog2(WINDOW_PERIODS);

    typedef enum logic [1:0] {IDLE, WINDOW1, WINDOW2} state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            bit_index;
    logic                  first_decision;

    wire window_end = (count == COUNT_BITS'(WINDOW_PERIODS - 1));

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            count          <= '0;
            bit_index      <= 3'd4;
            first_decision <= 1'b0;
            code           <= RESET_CODE;
            done           <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    count <= '0;
                    if (start) begin
                        state     <= WINDOW1;
                        bit_index <= 3'd4;
                        code      <= RESET_CODE;
                        done      <= 1'b0;
                    end
                end

                WINDOW1: begin
                    count <= count + 1'b1;
                    if (window_end) begin
                        first_decision <= decision;
                        state          <= WINDOW2;
                    end
                end

                WINDOW2: begin
                    count <= count + 1'b1;
                    if (window_end) begin
                        // The drift is positive (current into IN, code too high) only when OUT sat below IN
                        // in both windows. Equal decisions are below the comparator offset and keep the bit.
                        if (!first_decision && decision) code[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            bit_index                <= bit_index - 1'b1;
                            code[bit_index - 3'd1]   <= 1'b1;
                            state                    <= WINDOW1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // OUTPUTS
    always_comb begin
        hold   = (state != IDLE) && (count >= COUNT_BITS'(SAMPLE_PERIODS));
        strobe = (state != IDLE) && window_end;
        swap   = (state == WINDOW2);
    end

endmodule
