// Longest run of passing codes in a sweep that steps up one code at a time

module code_window (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       sample,
    input  logic       pass,
    input  logic [4:0] code,
    output logic       found,
    output logic [4:0] low,
    output logic [4:0] high
);

    logic       running;
    logic [4:0] run_low;
    logic [4:0] width;

    // width holds high - low, so that only one subtraction lies on the path from code
    wire [4:0] start  = running ? run_low : code;
    wire [4:0] span   = code - start;
    wire       longer = !found || span > width;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            run_low <= '0;
            found   <= 1'b0;
            low     <= '0;
            high    <= '0;
            width   <= '0;
        end else if (clear) begin
            running <= 1'b0;
            found   <= 1'b0;
            low     <= '0;
            high    <= '0;
            width   <= '0;
        end else if (sample) begin
            running <= pass;
            run_low <= start;
            if (pass && longer) begin
                found <= 1'b1;
                low   <= start;
                high  <= code;
                width <= span;
            end
        end
    end

endmodule
