// Testbench of the real-number model: parameters from a file, a DC or sine input, the bits to a file
`timescale 1ns / 1ps

module bm_modulator_tb;
    localparam real PERIOD = 976.5625;
    localparam real CLOCK = 1.024e6;
    localparam real PI = 3.141592653589793;
    localparam int  NAMES = 10;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real  u = 0.0;
    logic v;

    bm_modulator dut (.clk(clk), .rst(rst), .u(u), .v(v));

    always #(PERIOD / 2) clk = ~clk;

    function automatic void fail(input string message);
        $display("bm_modulator_tb: %s", message);
        $fatal(1);
    endfunction

    // number syntax, so that a garbled value stops the run instead of reading as a prefix
    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // at most nine digits, so that the value fits an int
    function automatic bit is_integer(input string text);
        if (text.len() == 0 || text.len() > 9) return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i])) return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit is_real(input string text);
        int i = 0;
        int digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            if (i == text.len()) return 1'b0;
            while (i < text.len() && is_digit(text[i])) i++;
        end
        return i == text.len();
    endfunction

    function automatic string trim(input string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" ||
                                 text[last] == "\n" || text[last] == 8'd13)) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    // plusargs
    function automatic string text_plusarg(input string name, input string fallback, input bit required);
        string text;
        if ($value$plusargs({name, "=%s"}, text)) return text;
        if (required) fail({"no +", name, "="});
        return fallback;
    endfunction

    function automatic real real_plusarg(input string name, input string fallback, input bit required);
        string text = text_plusarg(name, fallback, required);
        if (!is_real(text)) fail({"+", name, "=", text, " is not a number"});
        return text.atoreal();
    endfunction

    function automatic int count_plusarg(input string name, input string fallback, input bit required);
        string text = text_plusarg(name, fallback, required);
        if (!is_integer(text)) fail({"+", name, "=", text, " is not a count"});
        return text.atoi();
    endfunction

    // parameter file of name = value lines; # starts a comment
    string names [NAMES] = '{"ota1_gain_db", "ota2_gain_db", "settling_error", "injection_p2", "injection_p3",
                             "offset_fs", "g", "thermal_uv", "flicker_uv", "seed"};
    real   values [NAMES];
    bit    given [NAMES];

    task automatic read_parameters(input string path);
        int    handle;
        int    number = 0;
        int    index;
        int    split;
        string line, name, text;
        handle = $fopen(path, "r");
        if (handle == 0) fail({"can't open ", path});
        while ($fgets(line, handle) > 0) begin
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            line = trim(line);
            if (line.len() == 0) continue;
            split = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=") begin
                    split = i;
                    break;
                end
            if (split <= 0 || split == line.len() - 1)
                fail($sformatf("%s line %0d is not name = value: %s", path, number, line));
            name = trim(line.substr(0, split - 1));
            text = trim(line.substr(split + 1, line.len() - 1));
            index = -1;
            for (int i = 0; i < NAMES; i++)
                if (names[i] == name) index = i;
            if (index < 0) fail($sformatf("%s line %0d: unknown parameter %s", path, number, name));
            if (given[index]) fail($sformatf("%s line %0d: %s is given twice", path, number, name));
            if (name == "seed" ? !is_integer(text) : !is_real(text))
                fail($sformatf("%s line %0d: %s = %s is not a valid value", path, number, name, text));
            values[index] = name == "seed" ? real'(text.atoi()) : text.atoreal();
            given[index] = 1'b1;
        end
        $fclose(handle);
        for (int i = 0; i < NAMES; i++)
            if (!given[i]) fail({path, " does not give ", names[i]});
    endtask

    // The transistor stage samples u at the end of phase 1, half a cycle after the rising edge of
    // its cycle, so the sine is taken there. Cycles count from the release edge.
    string stimulus;
    real   amplitude, frequency, start;

    function automatic real input_at(input int cycle);
        if (stimulus == "dc") return amplitude;
        return amplitude * $sin(2.0 * PI * frequency * (cycle + 0.5 - start) / CLOCK);
    endfunction

    initial begin
        string params_path, bits_path, source;
        int    record, reset_cycles, settle, bin, handle, ones;

        params_path = text_plusarg("params", "", 1'b1);
        bits_path = text_plusarg("bits", "", 1'b1);
        stimulus = text_plusarg("stimulus", "", 1'b1);
        amplitude = real_plusarg("amplitude", "", 1'b1);
        record = count_plusarg("record", "", 1'b1);
        reset_cycles = count_plusarg("reset", "8", 1'b0);
        settle = count_plusarg("settle", "0", 1'b0);
        start = real_plusarg("start", $sformatf("%0d", settle), 1'b0);
        if (record < 1) fail("+record must be at least 1");
        if (reset_cycles < 1) fail("+reset must be at least 1");
        if (stimulus == "sine") begin
            if ($test$plusargs("frequency=")) begin
                frequency = real_plusarg("frequency", "", 1'b1);
                source = $sformatf("%g Hz", frequency);
            end else begin
                bin = count_plusarg("bin", "", 1'b1);
                frequency = bin * CLOCK / record;
                source = $sformatf("bin %0d of %0d (%g Hz)", bin, record, frequency);
            end
            source = $sformatf("sine of %g FS at %s, phase 0 at cycle %g after the release", amplitude, source, start);
        end else if (stimulus == "dc") begin
            source = $sformatf("dc of %g FS", amplitude);
        end else begin
            fail({"+stimulus=", stimulus, " is neither dc nor sine"});
        end

        read_parameters(params_path);
        dut.configure(values[0], values[1], values[2], values[3], values[4], values[5], values[6], values[7],
                      values[8], int'(values[9]));

        handle = $fopen(bits_path, "w");
        if (handle == 0) fail({"can't write ", bits_path});
        $fdisplay(handle, "# Generated by model/bm_modulator_tb.sv from %s: %s, %0d reset cycles, %0d bits from the release (%0d settling, %0d recorded); 1 is +1",
                  params_path, source, reset_cycles, settle + record, settle, record);

        // rst and u change at falling edges, and the bit of each cycle is read there
        repeat (reset_cycles) @(posedge clk);
        @(negedge clk);
        rst = 1'b0;
        u = input_at(0);
        ones = 0;
        for (int cycle = 0; cycle < settle + record; cycle++) begin
            @(negedge clk);
            $fdisplay(handle, "%0d", v);
            ones += v;
            u = input_at(cycle + 1);
        end
        $fclose(handle);
        $display("bits = %0d", settle + record);
        $display("ones = %0d", ones);
        $finish;
    end
endmodule
