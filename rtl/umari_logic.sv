// Umari read logic: the read FIFO, word building, PRBS checking and training.
// Training runs gate, trip code, strobe trim, deskew, equaliser boost, trip code again and
// deskew again, each step asking for read bursts through the scheduler and judging them as they
// close. The trip step opens with a coarse search over the trip and deskew codes together, and
// the boost step reads the directed burst. A step that fails ends training with a flag naming
// the step and the lines. Host reads then use the trained codes, or the override registers.

module umari_logic (
    input  logic            clk,
    input  logic            rst_n,

    input  logic            rclk,
    input  logic [7:0][3:0] q,
    output logic            gate_in,
    output logic [2:0]      gate_fine,
    output logic [4:0]      tcode,
    output logic [4:0]      trim,
    output logic [7:0][4:0] deskew,
    output logic [1:0]      boost,
    output logic            read_request,
    output logic            read_pattern,
    output logic            read_directed,
    output logic [5:0]      read_nibbles,

    input  logic [5:0]      reg_address,
    input  logic [31:0]     reg_write_data,
    input  logic            reg_write,
    output logic [31:0]     reg_read_data,
    output logic [63:0]     word,
    output logic            word_valid,
    output logic            training_done,
    output logic            training_fail
);

    // Every step that can raise a flag fits the flag's three bits
    typedef enum logic [3:0] {
        IDLE = 4'd0, GATE = 4'd1, STROBE = 4'd2, TRIP = 4'd3, DESKEW = 4'd4, TRIP_AGAIN = 4'd5,
        DRAIN = 4'd6, BOOST = 4'd7, STARTING = 4'd8
    } step_t;

    localparam logic [1:0] HOST = 2'd0;
    localparam logic [1:0] TRAIN = 2'd1;
    localparam logic [1:0] PATTERN = 2'd2;
    localparam logic [1:0] DIRECTED = 2'd3;
    localparam logic [5:0] TRAINING_NIBBLES = 6'd8;
    localparam logic [5:0] GATE_NIBBLES = 6'd4;
    localparam logic [5:0] DIRECTED_NIBBLES = 6'd8;

    // Training bursts of PRBS7 carry different bits on neighbouring lines, as the DRAM's
    // read-training mode sends them, so that every line meets crosstalk much as in host reads.
    // The low start state is for even lines and the high one for odd lines, which puts the
    // even lines two UI ahead in the same sequence.
    localparam logic [13:0] TRAINING_START = {7'h7d, 7'h74};

    // Flag causes
    localparam int NO_STROBE = 0;
    localparam int STEP_TIMEOUT = 1;
    localparam int WINDOW = 2;
    localparam int OVERFLOW = 3;

    // Reset, released on clk
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    wire reset_n = reset_sync;

    // Registers
    logic            train_start, host_read, errors_clear, override;
    logic [5:0]      host_nibbles;
    logic [4:0]      override_tcode, override_trim;
    logic [2:0]      override_gate_fine;
    logic [3:0]      override_gate_cycle;
    logic [1:0]      override_boost;
    logic [7:0][4:0] override_deskew;
    logic [15:0]     step_limit, strobe_limit;
    logic [5:0]      read_latency;
    logic [4:0]      minimum_width;

    step_t           step;
    logic            busy, finished, failed;
    logic [15:0]     flags;
    logic [15:0]     training_cycles;
    logic            overflow_meta, overflow_sync;

    logic [4:0]      trained_tcode, trained_trim, tcode_first;
    logic [2:0]      trained_gate_fine;
    logic [3:0]      trained_gate_cycle;
    logic [1:0]      trained_boost;
    logic [7:0][4:0] trained_deskew;
    logic [7:0][15:0] errors_even, errors_odd;

    wire [4:0]      host_tcode = override ? override_tcode : trained_tcode;
    wire [4:0]      host_trim = override ? override_trim : trained_trim;
    wire [2:0]      host_gate_fine = override ? override_gate_fine : trained_gate_fine;
    wire [3:0]      host_gate_cycle = override ? override_gate_cycle : trained_gate_cycle;
    wire [1:0]      host_boost = override ? override_boost : trained_boost;
    wire [7:0][4:0] host_deskew = override ? override_deskew : trained_deskew;

    registers registers (
        .clk, .rst_n(reset_n),
        .address(reg_address), .write_data(reg_write_data), .write_enable(reg_write),
        .read_data(reg_read_data),
        .train_start, .host_read, .errors_clear, .override, .read_nibbles(host_nibbles),
        .override_tcode, .override_trim, .override_gate_fine, .override_gate_cycle, .override_boost,
        .override_deskew, .step_limit, .strobe_limit, .read_latency, .minimum_width,
        .busy, .done(finished), .fail(failed), .step(step), .overflow(overflow_sync), .flags,
        .tcode(host_tcode), .trim(host_trim), .gate_fine(host_gate_fine),
        .gate_cycle(host_gate_cycle), .boost(host_boost), .deskew(host_deskew), .training_cycles,
        .tcode_first, .errors_even, .errors_odd);

    // Trainers
    logic       gate_want, strobe_want, trip_want, deskew_want, coarse_want, boost_want;
    logic [6:0] gate_value, strobe_value, trip_value, deskew_value, coarse_value, boost_value;
    logic       gate_done, strobe_done, trip_done, deskew_done, coarse_done, boost_done;
    logic       gate_fail, strobe_fail, trip_fail, deskew_fail, coarse_fail, boost_fail;
    logic [7:0] gate_mask, strobe_mask, trip_mask, deskew_mask, coarse_mask, boost_mask;
    logic [3:0] gate_cycle_found;
    logic [2:0] gate_fine_found;
    logic [4:0] trim_trial, tcode_found, coarse_tcode_found, coarse_tcode, coarse_found, coarse_deskew;
    logic [7:0][4:0] deskew_found, boost_deskew;
    logic [1:0] boost_found;
    logic       step_start;
    logic       coarse, again;

    // Scheduler
    logic       want, issued, apply, gate, gate_tag, close, accept_tag, scheduler_idle;
    logic [6:0] want_value, apply_value, close_value, closing_value;
    logic       closing_now;
    logic [3:0] want_gate_cycle;
    logic [1:0] want_kind, close_kind, accept_kind;
    logic [5:0] want_nibbles, close_nibbles;
    logic [4:0] want_tcode;
    logic [3:0] host_pending;

    wire [3:0] gate_cycle_swept = gate_value[6:3];

    // The trip code asked for trails the trainers' values by a cycle, which keeps the coarse
    // search's select off the scheduler's issue path. Each trainer holds its want low in the
    // cycle after its start, and bursts are spaced by more than a cycle, so the code is current
    // whenever a burst can issue.
    logic [4:0] trip_tcode;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) trip_tcode <= 5'd16;
        else          trip_tcode <= coarse ? {coarse_value[5:3], 2'b10} : trip_value[4:0];
    end

    always_comb begin
        want = 1'b0;
        want_value = '0;
        want_gate_cycle = host_gate_cycle;
        want_kind = TRAIN;
        want_nibbles = TRAINING_NIBBLES;
        want_tcode = host_tcode;
        case (step)
            GATE: begin
                want = gate_want;
                want_value = gate_value;
                want_gate_cycle = gate_cycle_swept;
                want_kind = PATTERN;
                want_nibbles = GATE_NIBBLES;
                want_tcode = trained_tcode;
            end
            STROBE: begin
                want = strobe_want;
                want_value = strobe_value;
            end
            TRIP, TRIP_AGAIN: begin
                want = coarse ? coarse_want : trip_want;
                want_value = coarse ? coarse_value : trip_value;
                want_tcode = trip_tcode;
            end
            DESKEW: begin
                want = deskew_want;
                want_value = deskew_value;
            end
            BOOST: begin
                want = boost_want;
                want_value = boost_value;
                want_kind = DIRECTED;
                want_nibbles = DIRECTED_NIBBLES;
            end
            IDLE: begin
                want = host_pending != '0;
                want_kind = HOST;
                want_nibbles = host_nibbles;
            end
            default: ;
        endcase
    end

    burst_scheduler scheduler (
        .clk, .rst_n(reset_n), .read_latency,
        .want, .want_value, .want_gate_cycle, .want_kind, .want_nibbles, .want_tcode, .issued,
        .read_request, .read_pattern, .read_directed, .read_nibbles,
        .apply, .apply_value, .gate, .gate_tag,
        .close, .close_value, .closing_now, .closing_value, .close_kind, .close_nibbles, .accept_tag, .accept_kind,
        .idle(scheduler_idle));

    assign gate_in = gate;

    // FIFO and words
    // The rclk side leaves reset with clk's synchroniser. That is safe because rclk stays
    // quiet until the first gate after reset.
    logic [33:0] head;
    logic        head_valid, take, written, overflow;
    logic [63:0] built;
    logic        word_strobe, holding;
    logic [5:0]  word_index;

    read_fifo fifo (
        .rclk, .write_rst_n(reset_n), .q, .gate, .gate_tag, .overflow,
        .clk, .rst_n(reset_n), .take, .head, .head_valid, .written);

    word_builder builder (
        .clk, .rst_n(reset_n), .head, .head_valid, .accept_tag, .take,
        .word(built), .word_strobe, .word_index, .holding);

    assign word = built;
    assign word_valid = word_strobe && word_index != '0;

    // Per-burst results
    logic [5:0]      burst_words;
    logic [7:0][7:0] burst_even, burst_odd;
    logic [7:0]      directed_even, directed_odd;
    logic [7:0]      even_ok, odd_ok;

    wire burst_whole = burst_words == 6'(close_nibbles >> 1) + 6'd1 && !holding;
    wire directed_burst = accept_kind == DIRECTED;

    // The verdicts are registered to take the checkers' counts off the trainers' paths. The
    // close comes a spare cycle after the last word, so the registered verdict is already whole.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            even_ok <= '0;
            odd_ok  <= '0;
        end else begin
            for (int line = 0; line < 8; line++) begin
                even_ok[line] <= burst_whole && (directed_burst ? !directed_even[line] : burst_even[line] == '0);
                odd_ok[line]  <= burst_whole && (directed_burst ? !directed_odd[line] : burst_odd[line] == '0);
            end
        end
    end

    directed_checker directed_check (
        .clk, .rst_n(reset_n), .word(built), .word_strobe(word_valid), .word_index,
        .enable(directed_burst), .burst_clear(close), .even_wrong(directed_even), .odd_wrong(directed_odd));

    for (genvar line = 0; line < 8; line++) begin : g_checker
        logic [7:0] bits;
        always_comb for (int ui = 0; ui < 8; ui++) bits[ui] = built[8 * ui + line];
        prbs_checker prbs (
            .clk, .rst_n(reset_n), .bits, .bits_strobe(word_valid),
            .first_data(word_index == 6'd1), .training(accept_kind == TRAIN),
            .training_start(TRAINING_START[7 * (line % 2) +: 7]),
            .enable(accept_kind == TRAIN || accept_kind == HOST),
            .count_total(accept_kind == HOST), .burst_clear(close), .total_clear(errors_clear),
            .burst_even(burst_even[line]), .burst_odd(burst_odd[line]),
            .total_even(errors_even[line]), .total_odd(errors_odd[line]));
    end

    wire training_close = close && close_kind != HOST;

    // Copies of close_value for the trainers with a window on every line, so that no one
    // register drives every window. Each loads only in its own step, which also keeps
    // synthesis from merging them.
    logic [4:0] strobe_close_value, deskew_close_value;
    logic [6:0] boost_close_value;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            strobe_close_value <= '0;
            deskew_close_value <= '0;
            boost_close_value  <= '0;
        end else if (closing_now) begin
            if (step == STROBE) strobe_close_value <= closing_value[4:0];
            if (step == DESKEW) deskew_close_value <= closing_value[4:0];
            if (step == BOOST) boost_close_value <= closing_value;
        end
    end

    gate_trainer gate_training (
        .clk, .rst_n(reset_n), .start(step_start && step == GATE),
        .want(gate_want), .value(gate_value), .issued(issued && step == GATE),
        .close(training_close && step == GATE), .close_value, .scheduler_idle,
        .word(built), .word_strobe, .word_index, .holding,
        .done(gate_done), .fail(gate_fail), .fail_mask(gate_mask),
        .gate_cycle(gate_cycle_found), .gate_fine(gate_fine_found));

    strobe_trainer strobe_training (
        .clk, .rst_n(reset_n), .start(step_start && step == STROBE),
        .want(strobe_want), .value(strobe_value), .issued(issued && step == STROBE),
        .close(training_close && step == STROBE), .close_value(strobe_close_value), .scheduler_idle,
        .even_ok, .odd_ok,
        .done(strobe_done), .fail(strobe_fail), .fail_mask(strobe_mask), .trim(trim_trial));

    wire tripping = step == TRIP || step == TRIP_AGAIN;

    coarse_search coarse_searching (
        .clk, .rst_n(reset_n), .start(step_start && step == TRIP && coarse),
        .want(coarse_want), .value(coarse_value), .issued(issued && tripping && coarse),
        .close(training_close && tripping && coarse), .close_value(close_value[5:0]),
        .scheduler_idle, .line_ok(even_ok & odd_ok),
        .done(coarse_done), .fail(coarse_fail), .fail_mask(coarse_mask),
        .tcode(coarse_tcode_found), .deskew(coarse_found));

    trip_trainer trip_training (
        .clk, .rst_n(reset_n), .start(step_start && tripping && !coarse),
        .second(step == TRIP_AGAIN), .centre(step == TRIP ? coarse_tcode : trained_tcode),
        .want(trip_want), .value(trip_value), .issued(issued && tripping && !coarse),
        .close(training_close && tripping && !coarse), .close_value(close_value[4:0]),
        .scheduler_idle, .line_ok(even_ok & odd_ok),
        .done(trip_done), .fail(trip_fail), .fail_mask(trip_mask), .tcode(tcode_found));

    deskew_trainer deskew_training (
        .clk, .rst_n(reset_n), .start(step_start && step == DESKEW), .minimum_width,
        .want(deskew_want), .value(deskew_value), .issued(issued && step == DESKEW),
        .close(training_close && step == DESKEW), .close_value(deskew_close_value), .scheduler_idle,
        .line_ok(even_ok & odd_ok),
        .done(deskew_done), .fail(deskew_fail), .fail_mask(deskew_mask), .deskew(deskew_found));

    boost_trainer boost_training (
        .clk, .rst_n(reset_n), .start(step_start && step == BOOST),
        .want(boost_want), .value(boost_value), .issued(issued && step == BOOST),
        .close(training_close && step == BOOST), .close_value(boost_close_value), .scheduler_idle,
        .line_ok(even_ok & odd_ok),
        .done(boost_done), .fail(boost_fail), .fail_mask(boost_mask), .boost(boost_found),
        .deskew(boost_deskew));

    logic step_timeout, no_strobe;

    timeouts watchdogs (
        .clk, .rst_n(reset_n), .active(busy && step != STARTING && step != DRAIN),
        .step_start, .rclk_seen(written), .step_limit, .strobe_limit, .step_timeout, .no_strobe);

    // Training sequence
    function automatic logic [15:0] flag(input int cause, input logic [2:0] at, input logic [7:0] lines);
        flag = '0;
        flag[11 + cause] = 1'b1;
        flag[10:8] = at;
        flag[7:0] = lines;
    endfunction

    logic step_fail;
    logic [7:0] step_mask;

    always_comb begin
        step_fail = 1'b0;
        step_mask = '0;
        case (step)
            GATE:             begin step_fail = gate_fail;   step_mask = gate_mask;   end
            STROBE:           begin step_fail = strobe_fail; step_mask = strobe_mask; end
            TRIP, TRIP_AGAIN: begin
                step_fail = coarse ? coarse_fail : trip_fail;
                step_mask = coarse ? coarse_mask : trip_mask;
            end
            DESKEW:           begin step_fail = deskew_fail; step_mask = deskew_mask; end
            BOOST:            begin step_fail = boost_fail;  step_mask = boost_mask;  end
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step               <= IDLE;
            step_start         <= 1'b0;
            busy               <= 1'b0;
            finished           <= 1'b0;
            failed             <= 1'b0;
            flags              <= '0;
            training_cycles    <= '0;
            overflow_meta      <= 1'b0;
            overflow_sync      <= 1'b0;
            host_pending       <= '0;
            trained_tcode      <= 5'd16;
            tcode_first        <= 5'd16;
            coarse_tcode       <= 5'd16;
            coarse_deskew      <= 5'd16;
            coarse             <= 1'b0;
            again              <= 1'b0;
            trained_trim       <= 5'd16;
            trained_gate_fine  <= 3'd3;
            trained_gate_cycle <= 4'd3;
            trained_boost      <= 2'd3;
            trained_deskew     <= {8{5'd16}};
            burst_words        <= '0;
        end else begin
            step_start    <= 1'b0;
            overflow_meta <= overflow;
            overflow_sync <= overflow_meta;

            if (close) burst_words <= '0;
            else if (word_strobe && burst_words != 6'h3f) burst_words <= burst_words + 6'd1;

            if (host_read && !busy && host_pending != 4'hf) host_pending <= host_pending + 4'd1 - 4'(issued && step == IDLE);
            else if (issued && step == IDLE) host_pending <= host_pending - 4'd1;

            if (busy && training_cycles != 16'hffff) training_cycles <= training_cycles + 16'd1;

            if (train_start && !busy) begin
                busy               <= 1'b1;
                finished           <= 1'b0;
                failed             <= 1'b0;
                flags              <= '0;
                training_cycles    <= '0;
                host_pending       <= '0;
                trained_tcode      <= 5'd16;
                trained_trim       <= 5'd16;
                trained_boost      <= 2'd3;
                trained_deskew     <= {8{5'd16}};
                coarse_deskew      <= 5'd16;
                coarse             <= 1'b0;
                again              <= 1'b0;
                step               <= STARTING;
            end else if (busy) begin
                case (step)
                    // Bursts still in flight from before belong to nobody
                    STARTING: if (scheduler_idle && host_pending == '0) begin
                        step       <= GATE;
                        step_start <= 1'b1;
                    end

                    DRAIN: if (scheduler_idle) begin
                        busy     <= 1'b0;
                        finished <= 1'b1;
                        step     <= IDLE;
                    end

                    default: begin
                        if (no_strobe || step_timeout || overflow_sync || step_fail) begin
                            if (no_strobe)          flags <= flag(NO_STROBE, step[2:0], 8'hff);
                            else if (step_timeout)  flags <= flag(STEP_TIMEOUT, step[2:0], 8'hff);
                            else if (overflow_sync) flags <= flag(OVERFLOW, step[2:0], 8'hff);
                            else                    flags <= flag(WINDOW, step[2:0], step_mask);
                            failed <= 1'b1;
                            step   <= DRAIN;
                        end else begin
                            step_start <= 1'b1;
                            case (step)
                                GATE: if (gate_done) begin
                                    trained_gate_cycle <= gate_cycle_found;
                                    trained_gate_fine  <= gate_fine_found;
                                    coarse <= 1'b1;
                                    step <= TRIP;
                                end else step_start <= 1'b0;
                                // The trip code goes first: far from it the even or odd
                                // windows that the trim compares can be empty at tcode 16.
                                // The coarse search's own start also restarts the step's
                                // watchdog, so that the step limit holds for each sweep.
                                TRIP: if (coarse && coarse_done) begin
                                    coarse_tcode  <= coarse_tcode_found;
                                    coarse_deskew <= coarse_found;
                                    coarse <= 1'b0;
                                end else if (!coarse && trip_done) begin
                                    trained_tcode <= tcode_found;
                                    tcode_first   <= tcode_found;
                                    step <= STROBE;
                                end else step_start <= 1'b0;
                                STROBE: if (strobe_done) begin
                                    trained_trim <= trim_trial;
                                    step <= DESKEW;
                                end else step_start <= 1'b0;
                                // The deskew runs again at the final trip code, which moves
                                // the slice within the gap
                                DESKEW: if (deskew_done) begin
                                    trained_deskew <= deskew_found;
                                    if (again) begin
                                        step_start <= 1'b0;
                                        step <= DRAIN;
                                    end else step <= BOOST;
                                end else step_start <= 1'b0;
                                BOOST: if (boost_done) begin
                                    trained_boost  <= boost_found;
                                    trained_deskew <= boost_deskew;
                                    step <= TRIP_AGAIN;
                                end else step_start <= 1'b0;
                                TRIP_AGAIN: if (trip_done) begin
                                    trained_tcode <= tcode_found;
                                    again <= 1'b1;
                                    step <= DESKEW;
                                end else step_start <= 1'b0;
                                default: step_start <= 1'b0;
                            endcase
                        end
                    end
                endcase
            end
        end
    end

    assign training_done = finished;
    assign training_fail = failed;

    // Codes to the lane, changed only ahead of a gate
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gate_fine <= 3'd3;
            tcode     <= 5'd16;
            trim      <= 5'd16;
            deskew    <= {8{5'd16}};
            boost     <= 2'd3;
        end else if (apply) begin
            gate_fine <= host_gate_fine;
            tcode     <= host_tcode;
            trim      <= host_trim;
            deskew    <= host_deskew;
            boost     <= host_boost;
            case (step)
                GATE: begin
                    gate_fine <= apply_value[2:0];
                    tcode     <= trained_tcode;
                    trim      <= trained_trim;
                    deskew    <= trained_deskew;
                    boost     <= trained_boost;
                end
                STROBE: begin
                    trim   <= trim_trial;
                    deskew <= {8{apply_value[4:0]}};
                end
                TRIP: begin
                    tcode  <= coarse ? {apply_value[5:3], 2'b10} : apply_value[4:0];
                    deskew <= {8{coarse ? {apply_value[2:0], 2'b10} : coarse_deskew}};
                end
                DESKEW: deskew <= {8{apply_value[4:0]}};
                TRIP_AGAIN: tcode <= apply_value[4:0];
                // The boost code takes the deskew's short lead and no settling wait, because the
                // code does not move the equaliser's DC level
                BOOST: begin
                    boost  <= apply_value[6:5];
                    deskew <= {8{apply_value[4:0]}};
                end
                default: ;
            endcase
        end else if (!busy && scheduler_idle) begin
            gate_fine <= host_gate_fine;
            tcode     <= host_tcode;
            trim      <= host_trim;
            deskew    <= host_deskew;
            boost     <= host_boost;
        end
    end

endmodule
