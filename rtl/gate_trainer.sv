// Read gate trainer.
// Bursts of a pattern that holds each level four bits (0000 1111 0000 1111 after the
// toggling preamble) are read at every gate setting in turn, until a whole clk cycle fails
// after the passing window. A setting passes on a majority of lines, and the gate is then
// placed 2 UI before the window's late edge. The settings just past that edge read the data
// one strobe cycle late for 2 UI, which gives the fine steps in 2 UI where the sweep shows it.

module gate_trainer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    output logic        want,
    output logic [6:0]  value,
    input  logic        issued,

    input  logic        close,
    input  logic [6:0]  close_value,
    input  logic        scheduler_idle,
    input  logic [63:0] word,
    input  logic        word_strobe,
    input  logic [5:0]  word_index,
    input  logic        holding,

    output logic        done,
    output logic        fail,
    output logic [7:0]  fail_mask,
    output logic [3:0]  gate_cycle,
    output logic [2:0]  gate_fine
);

    localparam int NIBBLES = 4;
    localparam int WORDS = NIBBLES / 2 + 1;
    localparam int MAJORITY = 5;
    localparam logic [3:0] NOMINAL_STEPS = 4'd8;  // fine steps in a clk cycle at the typical corner

    typedef enum logic [2:0] {IDLE, SWEEP, EDGE, PLACE, SEEK, FINISH} state_t;
    state_t state;

    // R3: a line passes when its preamble nibble is all ones, its first and last data nibbles
    // are exact and the middle bits of the other nibbles are right. The change bit of a middle
    // nibble may be read late at untrained codes, but a lost or gained strobe edge still shows.
    // Word 0 opens with the entry that rclk writes before the demux has taken a nibble, which
    // holds whatever the demux held from the burst before, so that half goes unchecked.
    function automatic logic [15:0] word_checks(input logic [5:0] index);
        logic [7:0] mask, expected;
        logic [5:0] nibble;
        logic       preamble, data, whole;
        preamble = index == 6'd0;
        data = index != 6'd0 && index < 6'(WORDS);
        for (int half = 0; half < 2; half++) begin
            nibble = ((index - 6'd1) << 1) + 6'(half);
            whole = nibble == 6'd0 || nibble == 6'(NIBBLES - 1);
            for (int ui = 0; ui < 4; ui++) begin
                mask[4 * half + ui] = (preamble && half == 1) || (data && (whole || ui == 1 || ui == 2));
                expected[4 * half + ui] = preamble || nibble[0];
            end
        end
        word_checks = {mask, expected};
    endfunction

    // One strobe cycle late the demux takes two preamble bits fewer, so word 0's second half
    // holds preamble bits 6 and 7 and data bits 0 and 1. Change bits are left out here too.
    function automatic logic [15:0] late_checks(input logic [5:0] index);
        logic [7:0] mask, expected;
        logic signed [8:0] data_bit;
        for (int ui = 0; ui < 8; ui++) begin
            data_bit = 9'(8 * int'(index) + ui - 6);
            mask[ui] = index < 6'(WORDS) && (index != 6'd0 || ui >= 4)
                       && !(data_bit >= 0 && data_bit < 9'(4 * NIBBLES) && data_bit[1:0] == 2'd0);
            expected[ui] = data_bit < 0 || data_bit >= 9'(4 * NIBBLES) || data_bit[2];
        end
        late_checks = {mask, expected};
    endfunction

    function automatic logic [7:0] bad_lines(input logic [63:0] received, input logic [15:0] checks);
        bad_lines = '0;
        for (int line = 0; line < 8; line++)
            for (int ui = 0; ui < 8; ui++)
                if (checks[8 + ui] && received[8 * ui + line] != checks[ui]) bad_lines[line] = 1'b1;
    endfunction

    logic [7:0] line_bad, line_late_bad;
    logic [3:0] words;

    wire [7:0] word_bad = bad_lines(word, word_checks(word_index));
    wire [7:0] word_late_bad = bad_lines(word, late_checks(word_index));

    wire        burst_whole = words == 4'(WORDS) && !holding;
    wire [7:0]  line_pass = burst_whole ? ~line_bad : 8'h00;
    wire [7:0]  line_late = burst_whole ? ~line_late_bad : 8'h00;
    logic [3:0] pass_count, late_count;

    always_comb begin
        pass_count = '0;
        late_count = '0;
        for (int line = 0; line < 8; line++) begin
            pass_count = pass_count + 4'(line_pass[line]);
            late_count = late_count + 4'(line_late[line]);
        end
    end

    wire setting_pass = pass_count >= 4'(MAJORITY);
    wire setting_late = late_count >= 4'(MAJORITY);

    // Sweep bookkeeping
    logic [127:0] passed;
    logic [7:0]   ever_passed;
    logic         any_pass;
    logic [6:0]   late;
    logic         stop;
    logic [3:0]   steps;
    logic [6:0]   target;
    logic         counting;
    logic [2:0]   late_run;
    logic [3:0]   measured;

    wire [6:0] late_next  = setting_pass ? close_value : late;
    wire       seen_next  = any_pass || setting_pass;
    wire [7:0] row_before = passed[8 * (late[6:3] - 4'd1) +: 8];

    function automatic logic [3:0] top_bit(input logic [7:0] row);
        top_bit = 4'd0;
        for (int bit_index = 0; bit_index < 8; bit_index++) if (row[bit_index]) top_bit = 4'(bit_index);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            value       <= '0;
            line_bad    <= '0;
            line_late_bad <= '0;
            words       <= '0;
            passed      <= '0;
            ever_passed <= '0;
            any_pass    <= 1'b0;
            late        <= '0;
            stop        <= 1'b0;
            steps       <= NOMINAL_STEPS;
            target      <= '0;
            counting    <= 1'b0;
            late_run    <= '0;
            measured    <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_mask   <= '0;
            gate_cycle  <= 4'd3;
            gate_fine   <= 3'd3;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (close) begin
                line_bad      <= '0;
                line_late_bad <= '0;
                words         <= '0;
            end else if (word_strobe) begin
                line_bad      <= line_bad | word_bad;
                line_late_bad <= line_late_bad | word_late_bad;
                if (words != 4'hf) words <= words + 4'd1;
            end

            if (start) begin
                state       <= SWEEP;
                value       <= '0;
                passed      <= '0;
                ever_passed <= '0;
                any_pass    <= 1'b0;
                late        <= '0;
                stop        <= 1'b0;
                counting    <= 1'b0;
                measured    <= '0;
            end else begin
                case (state)
                    IDLE: ;

                    SWEEP: begin
                        if (issued) begin
                            if (value == 7'd127) stop <= 1'b1;
                            else value <= value + 7'd1;
                        end
                        if (close) begin
                            passed[close_value] <= setting_pass;
                            ever_passed <= ever_passed | line_pass;
                            any_pass <= seen_next;
                            late <= late_next;
                            // Stop once a whole cycle after the window has failed
                            if (seen_next && close_value[2:0] == 3'd7 && close_value[6:3] > late_next[6:3])
                                stop <= 1'b1;

                            // Late settings in the late edge's own cycle, up to the first one that
                            // loses two strobe cycles
                            if (setting_pass) begin
                                counting <= close_value[2:0] != 3'd7;
                                late_run <= '0;
                                measured <= '0;
                            end else if (counting) begin
                                if (!setting_late) begin
                                    measured <= {late_run, 1'b0};
                                    counting <= 1'b0;
                                end else begin
                                    late_run <= late_run + 3'd1;
                                    if (close_value[2:0] == 3'd7) counting <= 1'b0;
                                end
                            end
                        end
                        if (stop && scheduler_idle) state <= EDGE;
                    end

                    // Fine steps in a clk cycle, from the late edges of two adjacent cycles where
                    // both show, else twice the late run, else the typical eight. At the slow
                    // corner eight fine steps span more than a cycle, so the sweep order is not
                    // time order near the edge. At the fast corner they span less than one, and
                    // only the late run shows how far back 2 UI lies.
                    EDGE: begin
                        if (!any_pass) begin
                            fail_mask <= ever_passed == 8'hff || ever_passed == 8'h00 ? 8'hff : ~ever_passed;
                            fail  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            steps <= measured != 4'd0 ? measured : NOMINAL_STEPS;
                            if (late[6:3] != 4'd0 && row_before != 8'h00 && !row_before[7]
                                && top_bit(row_before) > {1'b0, late[2:0]})
                                steps <= top_bit(row_before) - {1'b0, late[2:0]};
                            state <= PLACE;
                        end
                    end

                    // R2: 2 UI before the late edge, not the centre, because a gate past that edge
                    // blanks a strobe cycle too many while the early side still meets the static preamble
                    PLACE: begin
                        if ({1'b0, late[2:0]} >= (steps >> 1)) begin
                            target <= late - 7'(steps >> 1);
                        end else if (late[6:3] != 4'd0) begin
                            logic [4:0] fine;
                            fine = 5'(late[2:0]) + 5'(steps) - 5'(steps >> 1);
                            target <= {late[6:3] - 4'd1, fine > 5'd7 ? 3'd7 : fine[2:0]};
                        end else begin
                            target <= '0;
                        end
                        state <= SEEK;
                    end

                    // The placed setting must itself have passed, or the next one towards the edge is taken
                    SEEK: begin
                        if (passed[target] || target == late) state <= FINISH;
                        else target <= target + 7'd1;
                    end

                    FINISH: begin
                        gate_cycle <= target[6:3];
                        gate_fine  <= target[2:0];
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign want = state == SWEEP && !stop;

endmodule
