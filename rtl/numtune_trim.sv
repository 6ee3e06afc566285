// Trim register that a tester sets once with the amplifier's bias code and one cap code per band.
// Every rising clk edge shifts sdi into a 12-bit shift register whose oldest bit is sdo, and a word
// goes in as the bias code, the 2.6 GHz cap code and then the 2.44 GHz cap code, each most
// significant bit first. An edge with load high copies the shift register as it was before that
// edge into the holding register, and that edge still shifts sdi in as usual.
// band (high for 2.44 GHz) selects the held cap code that drives cap_code, and rst_n sets both
// registers at once to the reset codes below, so sdo is known after reset too.
module numtune_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    input  logic       band,
    output logic       sdo,
    output logic [3:0] bias_code,
    output logic [3:0] cap_code
);

    // Reset codes
    localparam logic [3:0] RESET_BIAS_CODE = 4'd8;
    localparam logic [3:0] RESET_CAP_CODE_HIGH_BAND = 4'd3;
    localparam logic [3:0] RESET_CAP_CODE_LOW_BAND = 4'd7;

    localparam logic [11:0] RESET_WORD = {RESET_BIAS_CODE, RESET_CAP_CODE_HIGH_BAND, RESET_CAP_CODE_LOW_BAND};

    logic [11:0] shift_word;
    logic [11:0] held_word;
    logic [3:0]  cap_code_high_band;
    logic [3:0]  cap_code_low_band;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_word <= RESET_WORD;
            held_word  <= RESET_WORD;
        end else begin
            shift_word <= {shift_word[10:0], sdi};
            if (load)
                held_word <= shift_word;
        end
    end

    assign sdo = shift_word[11];
    assign {bias_code, cap_code_high_band, cap_code_low_band} = held_word;
    assign cap_code = band ? cap_code_low_band : cap_code_high_band;

endmodule
