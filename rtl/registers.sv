// Host register bus: control, status, flags, codes, overrides, limits and error counters

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  address,
    input  logic [31:0] write_data,
    input  logic        write_enable,
    output logic [31:0] read_data,

    output logic        train_start,
    output logic        host_read,
    output logic        errors_clear,
    output logic        override,
    output logic [5:0]  read_nibbles,
    output logic [4:0]  override_tcode,
    output logic [4:0]  override_trim,
    output logic [2:0]  override_gate_fine,
    output logic [3:0]  override_gate_cycle,
    output logic [1:0]  override_boost,
    output logic [7:0][4:0] override_deskew,
    output logic [15:0] step_limit,
    output logic [15:0] strobe_limit,
    output logic [5:0]  read_latency,
    output logic [4:0]  minimum_width,

    input  logic        busy,
    input  logic        done,
    input  logic        fail,
    input  logic [3:0]  step,
    input  logic        overflow,
    input  logic [15:0] flags,
    input  logic [4:0]  tcode,
    input  logic [4:0]  trim,
    input  logic [2:0]  gate_fine,
    input  logic [3:0]  gate_cycle,
    input  logic [1:0]  boost,
    input  logic [7:0][4:0] deskew,
    input  logic [15:0] training_cycles,
    input  logic [4:0]  tcode_first,
    input  logic [7:0][15:0] errors_even,
    input  logic [7:0][15:0] errors_odd
);

    // Word addresses
    localparam logic [5:0] CONTROL = 6'd0;
    localparam logic [5:0] STATUS = 6'd1;
    localparam logic [5:0] FLAGS = 6'd2;
    localparam logic [5:0] CODES = 6'd3;
    localparam logic [5:0] DESKEW_LOW = 6'd4;
    localparam logic [5:0] DESKEW_HIGH = 6'd5;
    localparam logic [5:0] OVERRIDE_CODES = 6'd6;
    localparam logic [5:0] OVERRIDE_DESKEW_LOW = 6'd7;
    localparam logic [5:0] OVERRIDE_DESKEW_HIGH = 6'd8;
    localparam logic [5:0] LIMITS = 6'd9;
    localparam logic [5:0] SETTINGS = 6'd10;
    localparam logic [5:0] TRAINING_CYCLES = 6'd11;
    localparam logic [5:0] TRIP_FIRST = 6'd12;
    localparam logic [5:0] ERRORS = 6'd16;

    function automatic logic [31:0] codes_word(input logic [4:0] t, input logic [4:0] s,
                                               input logic [2:0] fine, input logic [3:0] cycle,
                                               input logic [1:0] b);
        codes_word = {6'd0, b, cycle, 1'b0, fine, 3'd0, s, 3'd0, t};
    endfunction

    function automatic logic [31:0] four_codes(input logic [4:0] a, input logic [4:0] b,
                                               input logic [4:0] c, input logic [4:0] d);
        four_codes = {3'd0, d, 3'd0, c, 3'd0, b, 3'd0, a};
    endfunction

    wire writing_control = write_enable && address == CONTROL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train_start         <= 1'b0;
            host_read           <= 1'b0;
            errors_clear        <= 1'b0;
            override            <= 1'b0;
            read_nibbles        <= 6'd32;
            override_tcode      <= 5'd16;
            override_trim       <= 5'd16;
            override_gate_fine  <= 3'd3;
            override_gate_cycle <= 4'd3;
            override_boost      <= 2'd3;
            override_deskew     <= {8{5'd16}};
            step_limit          <= 16'd4000;
            strobe_limit        <= 16'd1024;
            read_latency        <= 6'd10;
            minimum_width       <= 5'd8;
            read_data           <= '0;
        end else begin
            train_start  <= writing_control && write_data[0];
            host_read    <= writing_control && write_data[1];
            errors_clear <= writing_control && write_data[2];

            if (write_enable) begin
                case (address)
                    CONTROL: begin
                        override     <= write_data[3];
                        read_nibbles <= write_data[13:8] == '0 ? 6'd1 : write_data[13:8];
                    end
                    OVERRIDE_CODES: begin
                        override_tcode      <= write_data[4:0];
                        override_trim       <= write_data[12:8];
                        override_gate_fine  <= write_data[18:16];
                        override_gate_cycle <= write_data[23:20];
                        override_boost      <= write_data[25:24];
                    end
                    OVERRIDE_DESKEW_LOW:
                        for (int line = 0; line < 4; line++)
                            override_deskew[line] <= write_data[8 * line +: 5];
                    OVERRIDE_DESKEW_HIGH:
                        for (int line = 0; line < 4; line++)
                            override_deskew[line + 4] <= write_data[8 * line +: 5];
                    LIMITS: begin
                        step_limit   <= write_data[15:0];
                        strobe_limit <= write_data[31:16];
                    end
                    SETTINGS: begin
                        // Below three cycles the codes could not be applied ahead of the gate
                        read_latency  <= write_data[5:0] < 6'd3 ? 6'd3 : write_data[5:0];
                        minimum_width <= write_data[12:8];
                    end
                    default: ;
                endcase
            end

            case (address)
                CONTROL:              read_data <= {18'd0, read_nibbles, 4'd0, override, 3'd0};
                STATUS:               read_data <= {23'd0, overflow, step, 1'b0, fail, done, busy};
                FLAGS:                read_data <= {16'd0, flags};
                CODES:                read_data <= codes_word(tcode, trim, gate_fine, gate_cycle, boost);
                DESKEW_LOW:           read_data <= four_codes(deskew[0], deskew[1], deskew[2], deskew[3]);
                DESKEW_HIGH:          read_data <= four_codes(deskew[4], deskew[5], deskew[6], deskew[7]);
                OVERRIDE_CODES:       read_data <= codes_word(override_tcode, override_trim,
                                                              override_gate_fine, override_gate_cycle,
                                                              override_boost);
                OVERRIDE_DESKEW_LOW:  read_data <= four_codes(override_deskew[0], override_deskew[1],
                                                              override_deskew[2], override_deskew[3]);
                OVERRIDE_DESKEW_HIGH: read_data <= four_codes(override_deskew[4], override_deskew[5],
                                                              override_deskew[6], override_deskew[7]);
                LIMITS:               read_data <= {strobe_limit, step_limit};
                SETTINGS:             read_data <= {19'd0, minimum_width, 2'd0, read_latency};
                TRAINING_CYCLES:      read_data <= {16'd0, training_cycles};
                TRIP_FIRST:           read_data <= {27'd0, tcode_first};
                default:
                    if (address[5:3] == ERRORS[5:3])
                        read_data <= {errors_odd[address[2:0]], errors_even[address[2:0]]};
                    else
                        read_data <= '0;
            endcase
        end
    end

endmodule
