`timescale 1ps / 1ps

module tb_sinc3_dec;

    localparam int PERIOD = 6250;
    localparam int RATIO = 10;
    localparam int TAPS = 28;
    localparam int LATENCY = 7;
    localparam int RESET_CYCLES = 2;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic [4:0] da = '0;
    logic [4:0] db = '0;
    logic signed [13:0] dout;
    logic valid;

    sinc3_dec dut (.clk(clk), .rst(rst), .da(da), .db(db), .dout(dout), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // codes and the da, db words that carry them
    int codes[$];
    logic [4:0] words_a[$];
    logic [4:0] words_b[$];

    function automatic bit is_integer(string word);
        int start = (word.substr(0, 0) == "-" || word.substr(0, 0) == "+") ? 1 : 0;

        if (word.len() <= start)
            return 0;
        for (int i = start; i < word.len(); i++)
            if (word[i] < "0" || word[i] > "9")
                return 0;
        return 1;
    endfunction

    task automatic read_codes(input string path);
        int file;
        int value;
        int line_number;
        int words;
        string line;
        string word;
        string rest;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open code file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            words = $sscanf(line, "%s %s", word, rest);
            if (words <= 0 || word.substr(0, 0) == "#")
                continue;
            if (words != 1 || !is_integer(word))
                $fatal(1, "%s:%0d: not one integer code: %s", path, line_number, line);
            value = word.atoi();
            if (value < -5 || value > 5)
                $fatal(1, "%s:%0d: code %0d outside -5 to 5", path, line_number, value);
            push_code(value);
        end
        $fclose(file);
    endtask

    function automatic bit is_word(string word);
        if (word.len() != 5)
            return 0;
        for (int i = 0; i < 5; i++)
            if (word[i] != "0" && word[i] != "1")
                return 0;
        return 1;
    endfunction

    function automatic logic [4:0] word_bits(string word);
        logic [4:0] bits;

        for (int i = 0; i < 5; i++)
            bits[4 - i] = (word[i] == "1");
        return bits;
    endfunction

    // the model's stream keeps its own bit patterns, and its code is worked out here from them
    task automatic read_stream(input string path);
        int file;
        int line_number;
        int words;
        string line;
        string word_a;
        string word_b;
        string rest;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open model stream %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            words = $sscanf(line, "%s %s %s", word_a, word_b, rest);
            if (words <= 0 || word_a.substr(0, 0) == "#")
                continue;
            if (words != 2 || !is_word(word_a) || !is_word(word_b))
                $fatal(1, "%s:%0d: not two 5-bit words da db: %s", path, line_number, line);
            words_a.push_back(word_bits(word_a));
            words_b.push_back(word_bits(word_b));
            codes.push_back($countones(word_bits(word_b)) - $countones(word_bits(word_a)));
        end
        $fclose(file);
    endtask

    // sinc3 kernel by direct convolution of three boxes
    int kernel[TAPS];

    function automatic void make_kernel();
        int box2[2 * RATIO - 1];
        int sum;

        foreach (box2[i]) box2[i] = 0;
        foreach (kernel[i]) kernel[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                box2[i + j] += 1;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                kernel[i + j] += box2[i];
        sum = 0;
        foreach (kernel[i]) sum += kernel[i];
        if (sum != RATIO * RATIO * RATIO || kernel[0] != 1 || kernel[TAPS / 2 - 1] != 75)
            $fatal(1, "sinc3 kernel is wrong: sum %0d", sum);
    endfunction

    // output m of a segment: the kernel over codes up to index 10m + 9
    function automatic int reference(int first, int count, int m);
        int total = 0;
        int index;

        for (int k = 0; k < TAPS; k++) begin
            index = RATIO * m + RATIO - 1 - k;
            if (index >= 0 && index < count)
                total += kernel[k] * codes[first + index];
        end
        return total;
    endfunction

    // popcounts of db and da differ by the code, with random splits and bit positions
    int seed = 20260;

    function automatic logic [4:0] spread(int ones);
        logic [4:0] bits = '0;
        int position;

        while (ones > 0) begin
            position = {$random(seed)} % 5;
            if (!bits[position]) begin
                bits[position] = 1'b1;
                ones--;
            end
        end
        return bits;
    endfunction

    int both_sides = 0;

    task automatic split_code(input int code, output logic [4:0] bits_a, output logic [4:0] bits_b);
        int low = (code < 0) ? -code : 0;
        int high = (code > 0) ? 5 - code : 5;
        int ones_a = low + {$random(seed)} % (high - low + 1);

        bits_a = spread(ones_a);
        bits_b = spread(ones_a + code);
        if (ones_a > 0 && ones_a + code > 0)
            both_sides++;
    endtask

    task automatic push_code(int code);
        logic [4:0] bits_a;
        logic [4:0] bits_b;

        split_code(code, bits_a, bits_b);
        codes.push_back(code);
        words_a.push_back(bits_a);
        words_b.push_back(bits_b);
    endtask

    // the samplers' clock-to-output delay, 232 to 563 ps
    task automatic launch_delay();
        #(232 + {$random(seed)} % 332);
    endtask

    task automatic present(int index);
        da <= words_a[index];
        db <= words_b[index];
    endtask

    task automatic present_any();
        logic [4:0] bits_a;
        logic [4:0] bits_b;

        split_code($random(seed) % 6, bits_a, bits_b);
        da <= bits_a;
        db <= bits_b;
    endtask

    // each segment starts at a reset release and ends with the next reset
    int failures = 0;
    int outputs = 0;
    int expected = 0;

    task automatic run_segment(int first, int count, inout int checked);
        int m;
        int want;

        for (int n = 0; n <= count; n++) begin
            @(posedge clk);
            launch_delay();
            rst <= (n == count);
            if (n < count)
                present(first + n);
            else
                present_any();
            @(negedge clk);
            if (n >= RATIO + LATENCY - 1 && (n - (RATIO + LATENCY - 1)) % RATIO == 0) begin
                m = (n - (RATIO + LATENCY - 1)) / RATIO;
                want = reference(first, count, m);
                expected++;
                if (valid !== 1'b1) begin
                    failures++;
                    $display("segment at %0d, output %0d: valid is %b", first, m, valid);
                end else begin
                    outputs++;
                    checked++;
                    if ($signed(dout) !== want) begin
                        failures++;
                        if (failures <= 20)
                            $display("segment at %0d, output %0d: dout %0d, reference %0d", first, m, $signed(dout), want);
                    end
                end
            end else if (valid !== 1'b0) begin
                failures++;
                $display("segment at %0d, cycle %0d: valid is %b between outputs", first, n, valid);
            end
        end
    endtask

    task automatic hold_reset(int cycles);
        for (int n = 1; n < cycles; n++) begin
            @(posedge clk);
            launch_delay();
            present_any();
            @(negedge clk);
            if (valid !== 1'b0) begin
                failures++;
                $display("valid is %b in reset", valid);
            end
        end
    endtask

    string stream_path;
    string path;
    int model_clocks;
    int synthetic_clocks;
    int split;
    int model_outputs = 0;
    int synthetic_outputs = 0;

    initial begin
        if (!$value$plusargs("model=%s", stream_path))
            $fatal(1, "no model stream given (+model=FILE)");
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no code file given (+codes=FILE)");
        make_kernel();

        read_stream(stream_path);
        model_clocks = codes.size();
        if (model_clocks < TAPS + LATENCY + RATIO)
            $fatal(1, "%s holds %0d clocks, too few for one segment", stream_path, model_clocks);
        read_codes(path);
        synthetic_clocks = codes.size() - model_clocks;
        if (synthetic_clocks < 2 * (TAPS + LATENCY + RATIO))
            $fatal(1, "%s holds %0d codes, too few for two segments", path, synthetic_clocks);
        split = synthetic_clocks / 2;

        // model stream first, then the synthetic codes in two segments
        repeat (RESET_CYCLES) @(posedge clk);
        run_segment(0, model_clocks, model_outputs);
        hold_reset(RESET_CYCLES);
        run_segment(model_clocks, split, synthetic_outputs);
        hold_reset(RESET_CYCLES);
        run_segment(model_clocks + split, synthetic_clocks - split, synthetic_outputs);

        if (model_outputs == 0 || synthetic_outputs == 0)
            failures++;
        $display("model_clocks = %0d", model_clocks);
        $display("synthetic_clocks = %0d", synthetic_clocks);
        $display("outputs = %0d of %0d", outputs, expected);
        $display("both_sides = %0d", both_sides);
        $display("model_outputs = %0d", model_outputs);
        $display("synthetic_outputs = %0d", synthetic_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
