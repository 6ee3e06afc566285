`timescale 1ns / 1ps

module trimreset_tb;

    // Unknown inputs
    logic       clk_unknown = 1'bx;
    logic       rst_n_unknown = 1'bx;
    logic       sdi_unknown = 1'bx;
    logic       load_unknown = 1'bx;
    logic       sdo_unknown;
    logic [3:0] bias_unknown;
    logic [2:0] cap_unknown;

    numtune_trim start_unknown (
        .clk(clk_unknown),
        .rst_n(rst_n_unknown),
        .sdi(sdi_unknown),
        .load(load_unknown),
        .sdo(sdo_unknown),
        .bias_code(bias_unknown),
        .cap_code(cap_unknown)
    );

    // Random inputs
    logic       clk_random;
    logic       rst_n_random;
    logic       sdi_random;
    logic       load_random;
    logic       sdo_random;
    logic [3:0] bias_random;
    logic [2:0] cap_random;

    numtune_trim start_random (
        .clk(clk_random),
        .rst_n(rst_n_random),
        .sdi(sdi_random),
        .load(load_random),
        .sdo(sdo_random),
        .bias_code(bias_random),
        .cap_code(cap_random)
    );

    integer seed = 7301;
    int unknown_outputs = 0;
    int reset_value_errors = 0;

    function automatic void judge(string name, logic sdo, logic [3:0] bias, logic [2:0] cap);
        logic [7:0] outputs = {sdo, bias, cap};
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                unknown_outputs++;
        if (sdo !== 1'b1 || bias !== 4'd8 || cap !== 3'd4) begin
            reset_value_errors++;
            $display("%s: sdo %b, bias code %b, cap code %b after reset", name, sdo, bias, cap);
        end
    endfunction

    // The random inputs change every 3 ns, rst_n among them for the first 30 ns, and the
    // others go on changing while reset is held.
    initial begin
        {clk_random, rst_n_random, sdi_random, load_random} = $random(seed);
        repeat (10) begin
            #3;
            {clk_random, rst_n_random, sdi_random, load_random} = $random(seed);
        end
        rst_n_random = 1'b0;
        repeat (20) begin
            #3;
            {clk_random, sdi_random, load_random} = $random(seed);
        end
    end

    // The unknown inputs stay unknown, and the clock edges go through X
    initial begin
        #30;
        rst_n_unknown = 1'b0;
        repeat (10) begin
            #3 clk_unknown = 1'b1;
            #3 clk_unknown = 1'bx;
        end
    end

    initial begin
        #100;
        judge("unknown inputs", sdo_unknown, bias_unknown, cap_unknown);
        judge("random inputs", sdo_random, bias_random, cap_random);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_value_errors = %0d", reset_value_errors);
        $finish;
    end

endmodule
