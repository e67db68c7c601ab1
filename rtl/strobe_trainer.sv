// Strobe receiver trim trainer.
// For each trial trim we sweep every deskew code together on PRBS7 bursts, take each line's
// even and odd windows and add up how far the even window lies above the odd one. A raised
// trim moves the even window down and the odd one up, so a successive approximation over the
// five trim bits finds the crossing, and the nearer of the two trims around it is kept. A
// window cut by code 0 or 31 has an edge that stands still while the window moves, so a line
// compares centres only where no window is cut, and otherwise the edges that neither parity has
// cut. A line with no such edge is left out. A trial whose windows meet, or are all wider than
// the deskew range, ends the search there, and one with no window on any line fails.

module strobe_trainer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,

    output logic       want,
    output logic [6:0] value,
    input  logic       issued,

    input  logic       close,
    input  logic [4:0] close_value,
    input  logic       scheduler_idle,
    input  logic [7:0] even_ok,
    input  logic [7:0] odd_ok,

    output logic       done,
    output logic       fail,
    output logic [7:0] fail_mask,
    output logic [4:0] trim
);

    typedef enum logic [2:0] {IDLE, SWEEP, SUM, DECIDE, FINISH} state_t;
    state_t state;

    logic [5:0] issued_count, closed_count;
    logic       clear_windows;

    logic [7:0] even_found, odd_found;
    logic [4:0] even_low [8];
    logic [4:0] even_high [8];
    logic [4:0] odd_low [8];
    logic [4:0] odd_high [8];

    for (genvar line = 0; line < 8; line++) begin : g_window
        code_window even_window (
            .clk, .rst_n, .clear(clear_windows), .sample(close && state == SWEEP),
            .pass(even_ok[line]), .code(close_value),
            .found(even_found[line]), .low(even_low[line]), .high(even_high[line]));
        code_window odd_window (
            .clk, .rst_n, .clear(clear_windows), .sample(close && state == SWEEP),
            .pass(odd_ok[line]), .code(close_value),
            .found(odd_found[line]), .low(odd_low[line]), .high(odd_high[line]));
    end

    logic [2:0]        bit_index;   // trim bit under trial
    logic [3:0]        line;
    logic signed [10:0] split;
    logic signed [6:0] line_split;
    logic              line_usable;
    logic              usable;
    logic [4:0]        below, above;
    logic [10:0]       below_split, above_split;
    logic              below_seen, above_seen;

    wire [2:0] looked = line[2:0];
    wire [10:0] split_size = split < 0 ? 11'(-split) : 11'(split);

    // Each line's split, in half codes, is registered from its windows, which stand still
    // from the sweep's last close until the sum, so the sum only looks it up.
    logic signed [6:0] split_of [8];
    logic [7:0]        usable_of;

    for (genvar index = 0; index < 8; index++) begin : g_split
        wire low_cut  = even_low[index] == '0 || odd_low[index] == '0;
        wire high_cut = even_high[index] == 5'd31 || odd_high[index] == 5'd31;
        wire [5:0] even_centre = 6'(even_low[index]) + 6'(even_high[index]);
        wire [5:0] odd_centre  = 6'(odd_low[index]) + 6'(odd_high[index]);
        wire [5:0] even_edge   = low_cut ? {even_high[index], 1'b0} : {even_low[index], 1'b0};
        wire [5:0] odd_edge    = low_cut ? {odd_high[index], 1'b0} : {odd_low[index], 1'b0};
        wire [5:0] even_place  = low_cut || high_cut ? even_edge : even_centre;
        wire [5:0] odd_place   = low_cut || high_cut ? odd_edge : odd_centre;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                split_of[index]  <= '0;
                usable_of[index] <= 1'b0;
            end else begin
                split_of[index]  <= $signed({1'b0, even_place}) - $signed({1'b0, odd_place});
                usable_of[index] <= even_found[index] && odd_found[index] && !(low_cut && high_cut);
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            value         <= '0;
            issued_count  <= '0;
            closed_count  <= '0;
            clear_windows <= 1'b0;
            bit_index     <= '0;
            line          <= '0;
            split         <= '0;
            line_split    <= '0;
            line_usable   <= 1'b0;
            usable        <= 1'b0;
            below         <= '0;
            above         <= '0;
            below_split   <= '0;
            above_split   <= '0;
            below_seen    <= 1'b0;
            above_seen    <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            fail_mask     <= '0;
            trim          <= 5'd16;
        end else begin
            done          <= 1'b0;
            fail          <= 1'b0;
            clear_windows <= 1'b0;

            if (start) begin
                trim          <= 5'd16;
                bit_index     <= 3'd4;
                below         <= '0;
                below_seen    <= 1'b0;
                above_seen    <= 1'b0;
                issued_count  <= '0;
                closed_count  <= '0;
                value         <= '0;
                clear_windows <= 1'b1;
                state         <= SWEEP;
            end else begin
                case (state)
                    IDLE: ;

                    SWEEP: begin
                        if (issued) begin
                            issued_count <= issued_count + 6'd1;
                            value <= value + 7'd1;
                        end
                        if (close) closed_count <= closed_count + 6'd1;
                        if (closed_count == 6'd32 && scheduler_idle) begin
                            line        <= '0;
                            split       <= '0;
                            line_usable <= 1'b0;
                            usable      <= 1'b0;
                            state       <= SUM;
                        end
                    end

                    // One line is looked up while the one before is added
                    SUM: begin
                        if (line_usable) begin
                            split  <= split + 11'(line_split);
                            usable <= 1'b1;
                        end
                        line_split  <= split_of[looked];
                        line_usable <= line != 4'd8 && usable_of[looked];
                        line <= line + 4'd1;
                        if (line == 4'd8) state <= DECIDE;
                    end

                    DECIDE: begin
                        if ((even_found & odd_found) == '0) begin
                            fail_mask <= 8'hff;
                            fail      <= 1'b1;
                            state     <= IDLE;
                        end else if (!usable || split == '0) begin
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            // Even window above the odd one asks for more trim
                            logic       keep;
                            logic [4:0] settled;
                            keep = split > 0;
                            settled = keep ? trim : trim & ~(5'd1 << bit_index);
                            if (keep) begin
                                below       <= trim;
                                below_split <= split_size;
                                below_seen  <= 1'b1;
                            end else begin
                                above       <= trim;
                                above_split <= split_size;
                                above_seen  <= 1'b1;
                            end
                            if (bit_index == 3'd0) begin
                                trim  <= settled;
                                state <= FINISH;
                            end else begin
                                trim          <= settled | (5'd1 << (bit_index - 3'd1));
                                bit_index     <= bit_index - 3'd1;
                                issued_count  <= '0;
                                closed_count  <= '0;
                                value         <= '0;
                                clear_windows <= 1'b1;
                                state         <= SWEEP;
                            end
                        end
                    end

                    FINISH: begin
                        if (below_seen && above_seen && above_split < below_split) trim <= above;
                        else if (below_seen) trim <= below;
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign want = state == SWEEP && issued_count != 6'd32 && !clear_windows;

endmodule
