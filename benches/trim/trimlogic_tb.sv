`timescale 1ns / 1ps

module trimlogic_tb;

    localparam int RANDOM_CYCLES = 2000;
    localparam int REPORTED_MISMATCHES = 20;
    localparam int WORD_BITS = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sdi = 1'b0;
    logic       load = 1'b0;
    logic       band = 1'b0;
    logic       sdo;
    logic [3:0] bias_code;
    logic [3:0] cap_code;

    numtune_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .sdi(sdi),
        .load(load),
        .band(band),
        .sdo(sdo),
        .bias_code(bias_code),
        .cap_code(cap_code)
    );

    always #10 clk = ~clk;

    // Reference model
    // The model keeps the last twelve bits in the order the tester sent them and reads the codes
    // off their places in the word, which is how the tester sees the register. The reset codes
    // come from the design itself, so that they are set in one place.
    bit sent[$];
    int model_bias;
    int model_cap_high_band;
    int model_cap_low_band;

    int failures = 0;
    int compared_cycles = 0;
    integer seed = 20260;

    function automatic void send_field(int value);
        for (int i = 3; i >= 0; i--)
            sent.push_back(value[i]);
    endfunction

    function automatic void model_reset();
        sent.delete();
        send_field(dut.RESET_BIAS_CODE);
        send_field(dut.RESET_CAP_CODE_HIGH_BAND);
        send_field(dut.RESET_CAP_CODE_LOW_BAND);
        model_bias = dut.RESET_BIAS_CODE;
        model_cap_high_band = dut.RESET_CAP_CODE_HIGH_BAND;
        model_cap_low_band = dut.RESET_CAP_CODE_LOW_BAND;
    endfunction

    function automatic int word_field(int first);
        int value = 0;
        for (int i = 0; i < 4; i++)
            value = 2 * value + sent[first + i];
        return value;
    endfunction

    function automatic void model_edge(bit bit_in, bit load_in);
        if (load_in) begin
            model_bias = word_field(0);
            model_cap_high_band = word_field(4);
            model_cap_low_band = word_field(8);
        end
        sent.push_back(bit_in);
        void'(sent.pop_front());
    endfunction

    function automatic int model_cap(logic band_in);
        return band_in ? model_cap_low_band : model_cap_high_band;
    endfunction

    // Comparison
    function automatic void mismatch(string output_name, logic [3:0] seen, int wanted);
        failures++;
        if (failures <= REPORTED_MISMATCHES)
            $display("mismatch at %0d ns: %s is %b (band %b), model has %0d", $time, output_name, seen, band, wanted);
    endfunction

    function automatic void compare();
        logic oldest = sent[0];
        if (sdo !== oldest)
            mismatch("sdo", {3'b000, sdo}, oldest);
        if (bias_code !== 4'(model_bias))
            mismatch("bias_code", bias_code, model_bias);
        if (cap_code !== 4'(model_cap(band)))
            mismatch("cap_code", cap_code, model_cap(band));
    endfunction

    // Direct expectation, independent of the model
    // Both bands are read in the high phase, away from the edges, and band is then put back.
    task automatic expect_codes(input int bias, input int cap_high_band, input int cap_low_band);
        logic band_before = band;
        if (bias_code !== 4'(bias))
            mismatch("bias_code (expected)", bias_code, bias);
        band = 1'b0;
        #0.5;
        if (cap_code !== 4'(cap_high_band))
            mismatch("cap_code (expected)", cap_code, cap_high_band);
        band = 1'b1;
        #0.5;
        if (cap_code !== 4'(cap_low_band))
            mismatch("cap_code (expected)", cap_code, cap_low_band);
        band = band_before;
        #0.5;
        compare();

        // A check that runs past the high phase lets the model miss a rising edge, so it counts as a failure.
        if (clk !== 1'b1) begin
            failures++;
            $display("bench timing at %0d ns: code check ran past the high phase", $time);
        end
    endtask

    task automatic expect_reset_codes();
        expect_codes(dut.RESET_BIAS_CODE, dut.RESET_CAP_CODE_HIGH_BAND, dut.RESET_CAP_CODE_LOW_BAND);
    endtask

    // One clock period
    // Inputs move 2 ns after the falling edge, far from the rising edge that samples them. Outputs
    // are compared in the low phase, which catches an asynchronous reset, and 2 ns after the rising edge.
    task automatic cycle(input bit bit_in, input bit load_in, input bit reset_in, input bit band_in);
        @(negedge clk);
        #2;
        sdi = bit_in;
        load = load_in;
        rst_n = !reset_in;
        band = band_in;
        if (reset_in)
            model_reset();
        #3;
        compare();

        @(posedge clk);
        if (rst_n)
            model_edge(bit_in, load_in);
        #2;
        compare();
        compared_cycles++;
    endtask

    task automatic shift_bit(input bit bit_in);
        cycle(bit_in, 1'b0, 1'b0, band);
    endtask

    task automatic load_edge(input bit bit_in);
        cycle(bit_in, 1'b1, 1'b0, band);
    endtask

    task automatic reset_cycle();
        cycle(1'b0, 1'b0, 1'b1, band);
    endtask

    task automatic send_word(input int bias, input int cap_high_band, input int cap_low_band);
        for (int i = 3; i >= 0; i--)
            shift_bit(bias[i]);
        for (int i = 3; i >= 0; i--)
            shift_bit(cap_high_band[i]);
        for (int i = 3; i >= 0; i--)
            shift_bit(cap_low_band[i]);
    endtask

    // Word with band toggled on every bit, so that the selected code is compared in both bands
    // while the bits move through the shift register
    task automatic send_word_toggling_band(input int bias, input int cap_high_band, input int cap_low_band);
        bit [WORD_BITS-1:0] word = {4'(bias), 4'(cap_high_band), 4'(cap_low_band)};
        for (int i = WORD_BITS - 1; i >= 0; i--)
            cycle(word[i], 1'b0, 1'b0, !band);
    endtask

    // Load edge with band changed exactly at that rising edge, so the new code and the new band
    // arrive together
    task automatic load_edge_band_at_edge(input bit bit_in);
        @(negedge clk);
        #2;
        sdi = bit_in;
        load = 1'b1;
        #3;
        compare();

        @(posedge clk);
        band = !band;
        model_edge(bit_in, 1'b1);
        #2;
        compare();
        compared_cycles++;
    endtask

    // Short reset pulse in the high phase, between two rising edges
    task automatic reset_pulse_high();
        @(posedge clk);
        #3;
        rst_n = 1'b0;
        model_reset();
        #1;
        compare();
        rst_n = 1'b1;
        #1;
        compare();
    endtask

    initial begin
        model_reset();

        // reset held over three edges, band changed under reset
        repeat (3)
            reset_cycle();
        expect_reset_codes();
        cycle(1'b0, 1'b0, 1'b1, 1'b1);
        cycle(1'b0, 1'b0, 1'b1, 1'b0);
        expect_reset_codes();

        // band changed on the first edges after reset
        cycle(1'b1, 1'b0, 1'b0, 1'b1);
        cycle(1'b0, 1'b0, 1'b0, 1'b0);
        cycle(1'b1, 1'b0, 1'b0, 1'b1);
        expect_reset_codes();

        // load straight after reset
        reset_cycle();
        cycle(1'b1, 1'b1, 1'b0, 1'b0);
        expect_reset_codes();
        reset_cycle();
        cycle(1'b0, 1'b1, 1'b0, 1'b1);
        expect_reset_codes();

        // shift without load
        for (int i = 0; i < 16; i++)
            shift_bit(i % 3 == 0);
        expect_reset_codes();

        // full word, then load
        band = 1'b0;
        send_word(5, 3, 9);
        expect_reset_codes();
        load_edge(1'b0);
        expect_codes(5, 3, 9);

        // band changed during a shift
        send_word_toggling_band(11, 6, 13);
        expect_codes(5, 3, 9);
        load_edge(1'b1);
        expect_codes(11, 6, 13);

        // band changed on the load edge, from the falling edge before and at the rising edge
        send_word(7, 1, 14);
        cycle(1'b0, 1'b1, 1'b0, !band);
        expect_codes(7, 1, 14);
        send_word(2, 10, 4);
        load_edge_band_at_edge(1'b1);
        expect_codes(2, 10, 4);
        send_word(13, 15, 0);
        load_edge_band_at_edge(1'b0);
        expect_codes(13, 15, 0);

        // back-to-back loads
        send_word(12, 6, 10);
        load_edge(1'b1);
        expect_codes(12, 6, 10);
        load_edge(1'b0);
        load_edge(1'b1);

        // load in the middle of a word
        send_word(15, 7, 12);
        load_edge(1'b0);
        expect_codes(15, 7, 12);
        shift_bit(1'b0);
        shift_bit(1'b1);
        shift_bit(1'b0);
        load_edge(1'b0);
        shift_bit(1'b1);
        shift_bit(1'b1);
        shift_bit(1'b1);
        load_edge(1'b1);

        // reset in the middle of a word
        send_word(3, 1, 5);
        load_edge(1'b0);
        expect_codes(3, 1, 5);
        shift_bit(1'b0);
        shift_bit(1'b1);
        shift_bit(1'b1);
        reset_cycle();
        expect_reset_codes();
        shift_bit(1'b0);
        shift_bit(1'b1);
        load_edge(1'b0);

        // short reset pulse between edges
        send_word(9, 5, 11);
        reset_pulse_high();
        expect_reset_codes();
        load_edge(1'b1);
        expect_reset_codes();

        // longer words push the oldest bits out through sdo
        for (int i = 0; i < 40; i++)
            cycle(i % 5 == 1 || i % 7 == 3, 1'b0, 1'b0, i % 9 < 4);
        send_word(0, 0, 0);
        load_edge(1'b1);
        expect_codes(0, 0, 0);
        for (int i = 0; i < 24; i++)
            shift_bit(1'b1);
        load_edge(1'b1);
        expect_codes(15, 15, 15);

        // random sequence
        for (int i = 0; i < RANDOM_CYCLES; i++)
            cycle($random(seed), ($random(seed) & 7) == 0, ($random(seed) & 127) == 0, $random(seed));

        $display("failures = %0d", failures);
        $display("compared_cycles = %0d", compared_cycles);
        $finish;
    end

endmodule
