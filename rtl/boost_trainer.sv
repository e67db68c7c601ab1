// Equaliser boost trainer.
// At each boost code in turn, directed bursts sweep all eight deskew codes together over 0 to
// 31 at the trip code that the earlier steps trained, with no pause between codes. Each line's
// window is the longest run of codes with no error. We keep the code whose narrowest line window
// is widest, with every line's window centre, and a code with no window on some line never wins
// (a tie keeps the lower code). The trip step that follows centres tcode again at that code.

module boost_trainer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,

    output logic       want,
    output logic [6:0] value,
    input  logic       issued,

    input  logic       close,
    input  logic [6:0] close_value,
    input  logic       scheduler_idle,
    input  logic [7:0] line_ok,

    output logic       done,
    output logic       fail,
    output logic [7:0] fail_mask,
    output logic [1:0] boost,
    output logic [7:0][4:0] deskew
);

    typedef enum logic [1:0] {IDLE, SWEEP, FINISH} state_t;
    state_t state;

    // value is {boost code, deskew code}
    logic       issued_all;
    logic [5:0] outstanding;
    logic       clear_windows;
    logic       code_end;
    logic       judging;
    logic [3:0] reading;
    logic [5:0] running;
    logic [1:0] code;
    logic [7:0] ever_ok;
    logic       best_found;
    logic [5:0] best_width;

    wire sampling = close && state == SWEEP;

    logic [7:0] found;
    logic [4:0] low [8];
    logic [4:0] high [8];

    for (genvar line = 0; line < 8; line++) begin : g_window
        code_window window (
            .clk, .rst_n, .clear(clear_windows), .sample(sampling),
            .pass(line_ok[line]), .code(close_value[4:0]),
            .found(found[line]), .low(low[line]), .high(high[line]));
    end

    // A code's windows are read one line a cycle once its last burst has closed, so that finding
    // the narrowest takes no long path, and are then cleared. This relies on the next code's first
    // burst closing a burst spacing (15 cycles) later.
    logic [7:0][4:0] placed;

    always_comb
        for (int each = 0; each < 8; each++)
            placed[each] = 5'((6'(low[each]) + 6'(high[each]) + 6'd1) >> 1);

    // Each line's width is registered from its window, which has taken the code's last burst
    // by the cycle code_end is high, so the reading only looks it up.
    logic [5:0] width_of [8];

    for (genvar index = 0; index < 8; index++) begin : g_width
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) width_of[index] <= '0;
            else width_of[index] <= found[index] ? 6'(high[index]) - 6'(low[index]) + 6'd1 : '0;
        end
    end

    wire [2:0] looked = reading[2:0];
    wire [5:0] line_width = width_of[looked];
    wire       wider = running != '0 && (!best_found || running > best_width);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            value         <= '0;
            issued_all    <= 1'b0;
            outstanding   <= '0;
            clear_windows <= 1'b0;
            code_end      <= 1'b0;
            judging       <= 1'b0;
            reading       <= '0;
            running       <= '0;
            code          <= '0;
            ever_ok       <= '0;
            best_found    <= 1'b0;
            best_width    <= '0;
            done          <= 1'b0;
            fail          <= 1'b0;
            fail_mask     <= '0;
            boost         <= 2'd3;
            deskew        <= {8{5'd16}};
        end else begin
            done          <= 1'b0;
            fail          <= 1'b0;
            clear_windows <= 1'b0;
            code_end      <= sampling && close_value[4:0] == 5'd31;
            if (sampling) code <= close_value[6:5];

            if (start) begin
                value         <= '0;
                issued_all    <= 1'b0;
                outstanding   <= '0;
                clear_windows <= 1'b1;
                ever_ok       <= '0;
                best_found    <= 1'b0;
                best_width    <= '0;
                state         <= SWEEP;
            end else begin
                case (state)
                    IDLE: ;

                    SWEEP: begin
                        if (issued) begin
                            if (value == 7'h7f) issued_all <= 1'b1;
                            else value <= value + 7'd1;
                        end
                        outstanding <= outstanding + 6'(issued) - 6'(close);
                        if (sampling) ever_ok <= ever_ok | line_ok;

                        if (code_end) begin
                            judging <= 1'b1;
                            reading <= '0;
                            running <= 6'd32;
                        end else if (judging && reading != 4'd8) begin
                            if (line_width < running) running <= line_width;
                            reading <= reading + 4'd1;
                        end else if (judging) begin
                            if (wider) begin
                                best_found <= 1'b1;
                                best_width <= running;
                                boost      <= code;
                                deskew     <= placed;
                            end
                            judging       <= 1'b0;
                            clear_windows <= 1'b1;
                        end

                        if (issued_all && outstanding == '0 && scheduler_idle && !code_end && !judging)
                            state <= FINISH;
                    end

                    FINISH: begin
                        if (best_found) begin
                            done <= 1'b1;
                        end else begin
                            fail_mask <= ever_ok == 8'hff ? 8'hff : ~ever_ok;
                            fail      <= 1'b1;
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
