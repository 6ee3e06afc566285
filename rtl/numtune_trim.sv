// Trim register that a tester sets once with the amplifier's bias and cap codes.
// Every rising clk edge shifts sdi into a 7-bit shift register whose oldest bit is sdo, and a word
// goes in bias code first, most significant bit first.
// An edge with load high copies the shift register as it was before that edge into the holding
// register that drives the codes, and that edge still shifts sdi in as usual.
// rst_n sets both registers at once to bias code 8 and cap code 4, so sdo is known after reset too.
module numtune_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    output logic       sdo,
    output logic [3:0] bias_code,
    output logic [2:0] cap_code
);

    localparam logic [6:0] RESET_WORD = {4'd8, 3'd4};

    logic [6:0] shift_word;
    logic [6:0] held_word;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_word <= RESET_WORD;
            held_word  <= RESET_WORD;
        end else begin
            shift_word <= {shift_word[5:0], sdi};
            if (load)
                held_word <= shift_word;
        end
    end

    assign sdo = shift_word[6];
    assign {bias_code, cap_code} = held_word;

endmodule
