`timescale 1ns / 1ps

module trimlogic_tb;

    localparam int RANDOM_CYCLES = 2000;
    localparam int REPORTED_MISMATCHES = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sdi = 1'b0;
    logic       load = 1'b0;
    logic       sdo;
    logic [3:0] bias_code;
    logic [2:0] cap_code;

    numtune_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .sdi(sdi),
        .load(load),
        .sdo(sdo),
        .bias_code(bias_code),
        .cap_code(cap_code)
    );

    always #10 clk = ~clk;

    // Reference model
    // The model keeps the last seven bits in the order the tester sent them and reads the codes
    // off their places in the word, which is how the tester sees the register.
    bit sent[$];
    int model_bias;
    int model_cap;

    int failures = 0;
    int compared_cycles = 0;
    integer seed = 20260;

    function automatic void model_reset();
        int reset_bits[7] = '{1, 0, 0, 0, 1, 0, 0};
        sent.delete();
        foreach (reset_bits[i])
            sent.push_back(reset_bits[i]);
        model_bias = 8;
        model_cap = 4;
    endfunction

    function automatic int word_field(int first, int count);
        int value = 0;
        for (int i = 0; i < count; i++)
            value = 2 * value + sent[first + i];
        return value;
    endfunction

    function automatic void model_edge(bit bit_in, bit load_in);
        if (load_in) begin
            model_bias = word_field(0, 4);
            model_cap = word_field(4, 3);
        end
        sent.push_back(bit_in);
        void'(sent.pop_front());
    endfunction

    // Comparison
    function automatic void mismatch(string output_name, logic [3:0] seen, int wanted);
        failures++;
        if (failures <= REPORTED_MISMATCHES)
            $display("mismatch at %0d ns: %s is %b, model has %0d", $time, output_name, seen, wanted);
    endfunction

    function automatic void compare();
        logic oldest = sent[0];
        if (sdo !== oldest)
            mismatch("sdo", {3'b000, sdo}, oldest);
        if (bias_code !== 4'(model_bias))
            mismatch("bias_code", bias_code, model_bias);
        if (cap_code !== 3'(model_cap))
            mismatch("cap_code", {1'b0, cap_code}, model_cap);
    endfunction

    // Direct expectation, independent of the model
    function automatic void expect_codes(int bias, int cap);
        if (bias_code !== 4'(bias))
            mismatch("bias_code (expected)", bias_code, bias);
        if (cap_code !== 3'(cap))
            mismatch("cap_code (expected)", {1'b0, cap_code}, cap);
    endfunction

    // One clock period
    // Inputs move 2 ns after the falling edge, far from the rising edge that samples them. Outputs
    // are compared in the low phase, which catches an asynchronous reset, and 2 ns after the rising edge.
    task automatic cycle(input bit bit_in, input bit load_in, input bit reset_in);
        @(negedge clk);
        #2;
        sdi = bit_in;
        load = load_in;
        rst_n = !reset_in;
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
        cycle(bit_in, 1'b0, 1'b0);
    endtask

    task automatic load_edge(input bit bit_in);
        cycle(bit_in, 1'b1, 1'b0);
    endtask

    task automatic reset_cycle();
        cycle(1'b0, 1'b0, 1'b1);
    endtask

    task automatic send_word(input int bias, input int cap);
        for (int i = 3; i >= 0; i--)
            shift_bit(bias[i]);
        for (int i = 2; i >= 0; i--)
            shift_bit(cap[i]);
    endtask

    // Short reset pulse in the high phase, between two rising edges
    task automatic reset_pulse_high();
        @(posedge clk);
        #4;
        rst_n = 1'b0;
        model_reset();
        #2;
        compare();
        rst_n = 1'b1;
        #2;
        compare();
    endtask

    initial begin
        model_reset();

        // reset held over three edges
        repeat (3)
            reset_cycle();
        expect_codes(8, 4);

        // load straight after reset
        load_edge(1'b1);
        expect_codes(8, 4);

        // shift without load
        for (int i = 0; i < 12; i++)
            shift_bit(i % 3 == 0);
        expect_codes(8, 4);

        // full word, then load
        send_word(5, 2);
        expect_codes(8, 4);
        load_edge(1'b0);
        expect_codes(5, 2);

        // back-to-back loads
        send_word(12, 6);
        load_edge(1'b1);
        expect_codes(12, 6);
        load_edge(1'b0);
        load_edge(1'b1);

        // load in the middle of a word
        send_word(15, 7);
        load_edge(1'b0);
        expect_codes(15, 7);
        shift_bit(1'b0);
        shift_bit(1'b1);
        shift_bit(1'b0);
        load_edge(1'b0);
        shift_bit(1'b1);
        shift_bit(1'b1);
        shift_bit(1'b1);
        load_edge(1'b1);

        // reset in the middle of a word
        send_word(3, 1);
        load_edge(1'b0);
        expect_codes(3, 1);
        shift_bit(1'b0);
        shift_bit(1'b1);
        shift_bit(1'b1);
        reset_cycle();
        expect_codes(8, 4);
        shift_bit(1'b0);
        shift_bit(1'b1);
        load_edge(1'b0);

        // short reset pulse between edges
        send_word(9, 5);
        reset_pulse_high();
        expect_codes(8, 4);
        load_edge(1'b1);
        expect_codes(8, 4);

        // longer words push the oldest bits out through sdo
        for (int i = 0; i < 30; i++)
            shift_bit(i % 5 == 1 || i % 7 == 3);
        send_word(0, 0);
        load_edge(1'b1);
        expect_codes(0, 0);
        for (int i = 0; i < 16; i++)
            shift_bit(1'b1);
        load_edge(1'b1);
        expect_codes(15, 7);

        // random sequence
        for (int i = 0; i < RANDOM_CYCLES; i++)
            cycle($random(seed), ($random(seed) & 7) == 0, ($random(seed) & 127) == 0);

        $display("failures = %0d", failures);
        $display("compared_cycles = %0d", compared_cycles);
        $finish;
    end

endmodule
