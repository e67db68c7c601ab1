// Deskew trainer.
// All eight deskew codes are swept together over 0 to 31 on PRBS7 bursts, and each line's
// window is the longest run of codes with no error on even or odd bits. A window inside the
// range is centred, and only an empty window or one narrower than the minimum is flagged.

module deskew_trainer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] minimum_width,

    output logic       want,
    output logic [6:0] value,
    input  logic       issued,

    input  logic       close,
    input  logic [4:0] close_value,
    input  logic       scheduler_idle,
    input  logic [7:0] line_ok,

    output logic       done,
    output logic       fail,
    output logic [7:0] fail_mask,
    output logic [7:0][4:0] deskew
);

    typedef enum logic [1:0] {IDLE, SWEEP, PLACE} state_t;
    state_t state;

    logic       issued_all;
    logic [5:0] outstanding;
    logic       clear_windows;
    logic [7:0] found;
    logic [4:0] low [8];
    logic [4:0] high [8];

    for (genvar line = 0; line < 8; line++) begin : g_window
        code_window window (
            .clk, .rst_n, .clear(clear_windows), .sample(close && state == SWEEP),
            .pass(line_ok[line]), .code(close_value),
            .found(found[line]), .low(low[line]), .high(high[line]));
    end

    logic [7:0]      narrow;
    logic [7:0][4:0] placed;

    // DR5: a window cut by code 0 or 31 is accepted when its visible part is at least the
    // minimum width. It is centred on that visible part, which puts the code at least half the
    // minimum width inside the visible edge and nearer the true centre than that bound would.
    always_comb begin
        for (int line = 0; line < 8; line++) begin
            logic [5:0] width;
            width = 6'(high[line]) - 6'(low[line]) + 6'd1;
            narrow[line] = !found[line] || width < 6'(minimum_width);
            placed[line] = 5'((6'(low[line]) + 6'(high[line]) + 6'd1) >> 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            value         <= '0;
            issued_all    <= 1'b0;
            outstanding   <= '0;
            clear_windows <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            fail_mask     <= '0;
            deskew        <= {8{5'd16}};
        end else begin
            done          <= 1'b0;
            fail          <= 1'b0;
            clear_windows <= 1'b0;

            if (start) begin
                value         <= '0;
                issued_all    <= 1'b0;
                outstanding   <= '0;
                clear_windows <= 1'b1;
                state         <= SWEEP;
            end else begin
                case (state)
                    IDLE: ;

                    SWEEP: begin
                        if (issued) begin
                            if (value == 7'd31) issued_all <= 1'b1;
                            else value <= value + 7'd1;
                        end
                        outstanding <= outstanding + 6'(issued) - 6'(close);
                        if (issued_all && outstanding == '0 && scheduler_idle) state <= PLACE;
                    end

                    PLACE: begin
                        for (int line = 0; line < 8; line++)
                            deskew[line] <= narrow[line] ? 5'd16 : placed[line];
                        if (narrow != 8'h00) begin
                            fail_mask <= narrow;
                            fail      <= 1'b1;
                        end else begin
                            done <= 1'b1;
                        end
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign want = state == SWEEP && !issued_all && !clear_windows;

endmodule
