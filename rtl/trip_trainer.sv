// Trip code trainer, run twice (DR13).
// Each pass sweeps tcode 4 codes either side of a centre and centres the longest passing run.
// The first pass takes the coarse search's codes, every deskew code at its deskew code, and
// passes a code on a majority of lines, because a skewed line may have no code at all that
// passes there. The second pass, after the deskew, takes the first pass's centre at the
// trained deskew codes and passes a code on every line.

module trip_trainer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       second,
    input  logic [4:0] centre,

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
    output logic [4:0] tcode
);

    localparam int MAJORITY = 5;
    localparam logic [4:0] REACH = 5'd4;

    typedef enum logic [1:0] {IDLE, SWEEP, FINISH} state_t;
    state_t state;

    logic       every;
    logic [4:0] last;
    logic       issued_all;
    logic [5:0] outstanding;
    logic       clear_window;
    logic [7:0] ever_ok, centre_ok;
    logic       found;
    logic [4:0] low, high;
    logic [3:0] ok_count;

    always_comb begin
        ok_count = '0;
        for (int line = 0; line < 8; line++) ok_count = ok_count + 4'(line_ok[line]);
    end

    wire passes = every ? line_ok == 8'hff : ok_count >= 4'(MAJORITY);

    code_window window (
        .clk, .rst_n, .clear(clear_window), .sample(close && state == SWEEP),
        .pass(passes), .code(close_value), .found, .low, .high);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            every        <= 1'b0;
            value        <= '0;
            last         <= '0;
            issued_all   <= 1'b0;
            outstanding  <= '0;
            clear_window <= 1'b0;
            ever_ok      <= '0;
            centre_ok    <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_mask    <= '0;
            tcode        <= 5'd16;
        end else begin
            done         <= 1'b0;
            fail         <= 1'b0;
            clear_window <= 1'b0;

            if (start) begin
                every        <= second;
                value        <= centre < REACH ? 7'd0 : 7'(centre - REACH);
                last         <= centre > 5'd31 - REACH ? 5'd31 : centre + REACH;
                issued_all   <= 1'b0;
                outstanding  <= '0;
                ever_ok      <= '0;
                centre_ok    <= '0;
                clear_window <= 1'b1;
                state        <= SWEEP;
            end else begin
                case (state)
                    IDLE: ;

                    SWEEP: begin
                        if (issued) begin
                            if (value[4:0] == last) issued_all <= 1'b1;
                            else value <= value + 7'd1;
                        end
                        outstanding <= outstanding + 6'(issued) - 6'(close);
                        if (close) begin
                            ever_ok <= ever_ok | line_ok;
                            if (close_value == centre) centre_ok <= line_ok;
                        end
                        if (issued_all && outstanding == '0 && scheduler_idle) state <= FINISH;
                    end

                    FINISH: begin
                        if (found) begin
                            tcode <= 5'((6'(low) + 6'(high) + 6'd1) >> 1);
                            done  <= 1'b1;
                        end else begin
                            // Name the lines that never passed, or those failing at the centre
                            if (!every)
                                fail_mask <= ever_ok == 8'hff ? 8'hff : ~ever_ok;
                            else
                                fail_mask <= centre_ok == 8'hff ? 8'hff : ~centre_ok;
                            fail <= 1'b1;
                        end
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign want = state == SWEEP && !issued_all && !clear_window;

endmodule
