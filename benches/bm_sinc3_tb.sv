// Self-checking testbench of bm_sinc3, for Icarus and Verilator
`timescale 1ns / 1ps

module bm_sinc3_tb;
    localparam real PERIOD = 976.5625;
    localparam int RATIO = 128;
    localparam int SPAN = 3 * RATIO - 2;
    localparam longint FULL_SCALE = 64'd1 << 21;
    localparam int MAX_SAMPLES = 4096;

    // The word made at a rising edge holds the samples up to the one that the first integrator
    // took three edges earlier, one edge for each register between it and the combs.
    localparam int LAG = 3;

    logic               clk = 1'b0;
    logic               rst = 1'b1;
    logic               dout = 1'bx;
    logic signed [23:0] data;
    logic               valid;

    bm_sinc3 dut (.clk(clk), .rst(rst), .dout(dout), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // sinc3 weights as a box convolved with a triangle, summing to 128^3
    longint weight [SPAN];
    int     triangle [2 * RATIO - 1];

    initial begin
        longint total;
        total = 0;
        for (int k = 0; k < 2 * RATIO - 1; k++)
            triangle[k] = k < RATIO ? k + 1 : 2 * RATIO - 1 - k;
        for (int k = 0; k < SPAN; k++) begin
            weight[k] = 0;
            for (int j = 0; j < RATIO; j++)
                if (k - j >= 0 && k - j < 2 * RATIO - 1) weight[k] += longint'(triangle[k - j]);
            total += weight[k];
        end
        if (total != FULL_SCALE) begin
            $display("bench error: the weights sum to %0d", total);
            $fatal(1);
        end
    end

    // samples as the first integrator takes them, +1 or -1, since the last reset
    int     history [MAX_SAMPLES];
    int     logged = 0;
    logic   pending;
    bit     running = 1'b0;
    int     words = 0;
    int     failures = 0;
    int     unknown = 0;
    int     top_words = 0;
    int     bottom_words = 0;
    bit     started = 1'b0;

    function automatic int unknown_bits();
        int count = 0;
        for (int i = 0; i < 24; i++)
            if (data[i] !== 1'b0 && data[i] !== 1'b1) count++;
        if (valid !== 1'b0 && valid !== 1'b1) count++;
        return count;
    endfunction

    function automatic longint reference(int newest);
        longint sum = 0;
        for (int k = 0; k < SPAN; k++)
            if (newest - k >= 0) sum += weight[k] * history[newest - k];
        return sum;
    endfunction

    // Each rising edge with rst low sums the bit of the falling edge before it.
    always @(posedge clk) begin
        if (rst === 1'b1) begin
            running = 1'b0;
            logged = 0;
        end else begin
            if (pending !== 1'b0 && pending !== 1'b1) begin
                $display("bench error: an unknown dout is summed at %0.3f us", $realtime / 1000);
                $fatal(1);
            end
            if (logged == MAX_SAMPLES) begin
                $display("bench error: more than %0d samples in one run", MAX_SAMPLES);
                $fatal(1);
            end
            history[logged] = pending ? 1 : -1;
            logged++;
            running = 1'b1;
        end
    end

    // Every output bit is checked for x and z from the first rising edge on. Words are checked
    // against the reference, and the strobe against its place every 128 samples.
    always @(negedge clk) begin
        if (started) unknown += unknown_bits();
        if (running) begin
            bit     expected;
            longint want;
            longint got;
            expected = logged % RATIO == 0;
            if (valid !== expected) begin
                failures++;
                $display("strobe error at %0.3f us: valid = %b after %0d samples", $realtime / 1000, valid, logged);
            end
            if (valid === 1'b1 && expected) begin
                want = reference(logged - 1 - LAG);
                got = longint'(data);
                words++;
                if (got !== want) begin
                    failures++;
                    $display("mismatch at %0.3f us: word %0d, expected %0d", $realtime / 1000, got, want);
                end
                if (got == FULL_SCALE) top_words++;
                if (got == -FULL_SCALE) bottom_words++;
            end
        end
        pending = dout;
    end

    initial begin
        @(posedge clk);
        started = 1'b1;
    end

    // The modulator's dout changes within 60 ns of the rising clk edge, so the bench drives every
    // bit, and the release of rst, 50 ns after it.
    task automatic play(input bit value);
        @(posedge clk);
        #50;
        rst = 1'b0;
        dout = value;
    endtask

    // The last word of a run is checked at the second falling edge after its last bit.
    task automatic reset(input int cycles);
        repeat (2) @(negedge clk);
        @(posedge clk);
        #50;
        rst = 1'b1;
        repeat (cycles - 1) @(posedge clk);
    endtask

    // recorded bitstream
    bit     recorded [MAX_SAMPLES];
    int     recorded_count = 0;

    task automatic load(input string path);
        int     handle;
        int     value;
        string  line;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("bench error: can't open %s", path);
            $fatal(1);
        end
        while ($fgets(line, handle) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%d", value) != 1 || (value != 0 && value != 1)) begin
                $display("bench error: %s holds the line %s", path, line);
                $fatal(1);
            end
            if (recorded_count == MAX_SAMPLES) begin
                $display("bench error: %s holds more than %0d bits", path, MAX_SAMPLES);
                $fatal(1);
            end
            recorded[recorded_count] = value[0];
            recorded_count++;
        end
        $fclose(handle);
        if (recorded_count < 2 * RATIO) begin
            $display("bench error: %s holds %0d bits, fewer than %0d", path, recorded_count, 2 * RATIO);
            $fatal(1);
        end
    endtask

    // xorshift32 from a fixed seed, the same in every simulator
    logic [31:0] state = 32'h2545f491;

    function automatic logic [31:0] next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    initial begin
        string path;
        int    words_before;
        if (!$value$plusargs("bits=%s", path)) begin
            $display("bench error: no +bits=FILE");
            $fatal(1);
        end
        load(path);

        // power-up with dout unknown, then the recorded bitstream three times over
        repeat (4) @(posedge clk);
        for (int pass = 0; pass < 3; pass++)
            for (int i = 0; i < recorded_count; i++) play(recorded[i]);
        reset(3);
        $display("recorded: %0d bits three times, %0d words", recorded_count, words);

        // pseudo-random bits, first even, then seven ones in eight
        words_before = words;
        for (int i = 0; i < 8 * RATIO; i++) play(next_random() >= 32'h80000000);
        for (int i = 0; i < 8 * RATIO; i++) play(next_random() >= 32'h20000000);
        reset(3);
        $display("random: %0d words", words - words_before);

        // full scale both ways, then the step between them without a reset, from a reset that
        // falls after the falling clk edge
        words_before = words;
        @(posedge clk);
        #50 dout = 1'b1;
        #650 rst = 1'b0;
        for (int i = 0; i < 6 * RATIO; i++) play(1'b1);
        for (int i = 0; i < 6 * RATIO; i++) play(1'b0);
        reset(2);
        $display("full scale: %0d words, %0d at +2^21, %0d at -2^21", words - words_before, top_words,
                 bottom_words);
        if (top_words < 3 || bottom_words < 3) begin
            $display("full scale reached by %0d and %0d words, fewer than 3 each", top_words, bottom_words);
            failures++;
        end

        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $display("bench finished");
        $finish;
    end
endmodule
