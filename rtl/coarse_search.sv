// Coarse search of the trip code and the deskew code together.
// PRBS7 bursts are read on a grid of trip and deskew codes 2, 6, ... 30, every line at the same
// deskew code and the trip code in the outer loop, so that vtrip settles once per column. A
// grid point passes on a majority of lines. The pass region leans (a higher trip code wants a
// later slice), so we hand on the middle of the trip codes with the longest run of passing
// deskew codes, and the mean centre of the first and last of those runs.

module coarse_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,

    output logic       want,
    output logic [6:0] value,
    input  logic       issued,

    input  logic       close,
    input  logic [5:0] close_value,
    input  logic       scheduler_idle,
    input  logic [7:0] line_ok,

    output logic       done,
    output logic       fail,
    output logic [7:0] fail_mask,
    output logic [4:0] tcode,
    output logic [4:0] deskew
);

    localparam int MAJORITY = 5;

    typedef enum logic [1:0] {IDLE, SWEEP, FINISH} state_t;
    state_t state;

    logic       issued_all;
    logic [5:0] outstanding;
    logic       clear_all;
    logic       column_end;
    logic [7:0] ever_ok;
    logic       found;
    logic [4:0] low, high;
    logic       best_found, tied;
    logic [2:0] column, first_column, last_column;
    logic [4:0] first_low, first_high, last_low, last_high;
    logic [3:0] ok_count;

    always_comb begin
        ok_count = '0;
        for (int line = 0; line < 8; line++) ok_count = ok_count + 4'(line_ok[line]);
    end

    // value is {trip code index, deskew index}; the code of index i is 4i + 2
    wire [4:0] close_deskew = {close_value[2:0], 2'b10};
    wire       sampling = close && state == SWEEP;

    code_window window (
        .clk, .rst_n, .clear(clear_all || column_end), .sample(sampling),
        .pass(ok_count >= 4'(MAJORITY)), .code(close_deskew), .found, .low, .high);

    // The column's window is read the cycle after its last burst closed, then cleared
    wire [4:0] width = high - low;
    wire [4:0] best_width = first_high - first_low;
    wire       longer = found && (!best_found || width > best_width);
    wire       level = found && best_found && tied && width == best_width;
    wire [4:0] run_centre = 5'((7'(first_low) + 7'(first_high) + 7'(last_low) + 7'(last_high) + 7'd2) >> 2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            value       <= '0;
            issued_all  <= 1'b0;
            outstanding <= '0;
            clear_all   <= 1'b0;
            column_end  <= 1'b0;
            column      <= '0;
            ever_ok     <= '0;
            best_found  <= 1'b0;
            tied        <= 1'b0;
            first_column <= '0;
            last_column <= '0;
            first_low   <= '0;
            first_high  <= '0;
            last_low    <= '0;
            last_high   <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_mask   <= '0;
            tcode       <= 5'd16;
            deskew      <= 5'd16;
        end else begin
            done       <= 1'b0;
            fail       <= 1'b0;
            clear_all  <= 1'b0;
            column_end <= sampling && close_value[2:0] == 3'd7;
            if (sampling) column <= close_value[5:3];

            if (start) begin
                value       <= '0;
                issued_all  <= 1'b0;
                outstanding <= '0;
                clear_all   <= 1'b1;
                ever_ok     <= '0;
                best_found  <= 1'b0;
                tied        <= 1'b0;
                state       <= SWEEP;
            end else begin
                case (state)
                    IDLE: ;

                    SWEEP: begin
                        if (issued) begin
                            if (value[5:0] == 6'h3f) issued_all <= 1'b1;
                            else value <= value + 7'd1;
                        end
                        outstanding <= outstanding + 6'(issued) - 6'(close);
                        if (sampling) ever_ok <= ever_ok | line_ok;
                        if (column_end) begin
                            tied <= longer || level;
                            if (longer) begin
                                best_found   <= 1'b1;
                                first_column <= column;
                                first_low    <= low;
                                first_high   <= high;
                            end
                            if (longer || level) begin
                                last_column <= column;
                                last_low    <= low;
                                last_high   <= high;
                            end
                        end
                        if (issued_all && outstanding == '0 && scheduler_idle && !column_end) state <= FINISH;
                    end

                    FINISH: begin
                        if (best_found) begin
                            tcode  <= {4'(first_column) + 4'(last_column), 1'b0} + 5'd2;
                            deskew <= run_centre;
                            done   <= 1'b1;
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

    assign want = state == SWEEP && !issued_all && !clear_all;

endmodule
