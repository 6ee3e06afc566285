`timescale 1ns / 1ps

module trimreset_tb;

    // Unknown inputs
    logic       clk_unknown = 1'bx;
    logic       rst_n_unknown = 1'bx;
    logic       sdi_unknown = 1'bx;
    logic       load_unknown = 1'bx;

    // Random inputs
    logic       clk_random;
    logic       rst_n_random;
    logic       sdi_random;
    logic       load_random;

    // One pair of registers for each band setting, band held at 0 or 1
    for (genvar b = 0; b < 2; b++) begin : band_setting
        logic       sdo_unknown;
        logic [3:0] bias_unknown;
        logic [3:0] cap_unknown;
        logic       sdo_random;
        logic [3:0] bias_random;
        logic [3:0] cap_random;

        numtune_trim start_unknown (
            .clk(clk_unknown),
            .rst_n(rst_n_unknown),
            .sdi(sdi_unknown),
            .load(load_unknown),
            .band(1'(b)),
            .sdo(sdo_unknown),
            .bias_code(bias_unknown),
            .cap_code(cap_unknown)
        );

        numtune_trim start_random (
            .clk(clk_random),
            .rst_n(rst_n_random),
            .sdi(sdi_random),
            .load(load_random),
            .band(1'(b)),
            .sdo(sdo_random),
            .bias_code(bias_random),
            .cap_code(cap_random)
        );
    end

    integer seed = 7301;
    int unknown_outputs = 0;
    int reset_value_errors = 0;

    // Reset codes as the design sets them; sdo shows the top bit of the bias code
    logic [3:0] reset_bias;
    logic [3:0] reset_cap[2];

    initial begin
        reset_bias = band_setting[0].start_unknown.RESET_BIAS_CODE;
        reset_cap[0] = band_setting[0].start_unknown.RESET_CAP_CODE_HIGH_BAND;
        reset_cap[1] = band_setting[0].start_unknown.RESET_CAP_CODE_LOW_BAND;
    end

    function automatic void judge(string name, int band, logic sdo, logic [3:0] bias, logic [3:0] cap);
        logic [8:0] outputs = {sdo, bias, cap};
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                unknown_outputs++;
        if (sdo !== reset_bias[3] || bias !== reset_bias || cap !== reset_cap[band]) begin
            reset_value_errors++;
            $display("%s, band %0d: sdo %b, bias code %b, cap code %b after reset", name, band, sdo, bias, cap);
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
        judge("unknown inputs", 0, band_setting[0].sdo_unknown, band_setting[0].bias_unknown, band_setting[0].cap_unknown);
        judge("unknown inputs", 1, band_setting[1].sdo_unknown, band_setting[1].bias_unknown, band_setting[1].cap_unknown);
        judge("random inputs", 0, band_setting[0].sdo_random, band_setting[0].bias_random, band_setting[0].cap_random);
        judge("random inputs", 1, band_setting[1].sdo_random, band_setting[1].bias_random, band_setting[1].cap_random);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_value_errors = %0d", reset_value_errors);
        $finish;
    end

endmodule
