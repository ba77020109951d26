// Aurgate logic testbench

`timescale 1ps / 1ps

module aurgate_logic_tb;

    localparam int PERIOD = 4000;
    localparam int RANDOM_SAMPLES = 4000;
    localparam int SEED = 7919;

    logic [31:0] g;
    logic [2:0]  bp, bn;
    logic        capture, strobe, RST_N;
    wire  [4:0]  D;
    wire         OVR;
    wire  [2:0]  B;

    aurgate_logic dut (
        .g       (g),
        .bp      (bp),
        .bn      (bn),
        .capture (capture),
        .strobe  (strobe),
        .RST_N   (RST_N),
        .D       (D),
        .OVR     (OVR),
        .B       (B)
    );

    int passed = 0;
    int failed = 0;
    int section_passed = 0;
    int section_failed = 0;
    int seed = SEED;

    // Expectation of the sample in the pipeline
    logic       pending = 1'b0;
    logic [4:0] pending_code;
    logic       pending_ovr;
    logic [2:0] pending_b;
    string      pending_label;

    // Take the expected code from the model's encoder
    function automatic logic [5:0] reference(
        input logic [31:0] group_bits,
        input logic [2:0]  strobe_p, strobe_n, capture_p, capture_n
    );
        aurgate_model_pkg::conversion result;
        result = aurgate_model_pkg::encode(5, 8, group_bits, strobe_p, strobe_n, capture_p, capture_n);
        return {result.overrange, result.code[4:0]};
    endfunction

    function automatic int pick(input int choices);
        return int'($unsigned($random(seed)) % choices);
    endfunction

    function automatic logic [31:0] thermometer(input int level);
        logic [32:0] ones;
        ones = (33'd1 << level) - 33'd1;
        return ones[31:0];
    endfunction

    function automatic logic [31:0] group_mask(input int group);
        return 32'hFF << (8 * group);
    endfunction

    function automatic logic [2:0] above(input int level);
        return {level >= 24, level >= 16, level >= 8};
    endfunction

    function automatic int count_above(input logic [2:0] rails);
        return int'(rails[0]) + int'(rails[1]) + int'(rails[2]);
    endfunction

    // Compare the outputs with the sample captured one edge earlier
    task automatic check_outputs();
        if (!pending)
            return;
        if (D === pending_code && OVR === pending_ovr && B === pending_b) begin
            passed++;
            section_passed++;
        end else begin
            failed++;
            section_failed++;
            $display("  FAIL %s: D=%0d OVR=%b B=%b, expected D=%0d OVR=%b B=%b",
                     pending_label, D, OVR, B, pending_code, pending_ovr, pending_b);
        end
    endtask

    // Run one conversion
    // The latches of the selected group decide between the strobe and the
    // capture edge, and every rail returns to reset 0.4 ns after capture.
    // Non-selected groups show the stale word throughout.
    task automatic convert(
        input logic [31:0] group_bits,
        input logic [2:0]  strobe_p, strobe_n, capture_p, capture_n,
        input logic [31:0] stale,
        input string       label
    );
        logic [5:0] expected;
        expected = reference(group_bits, strobe_p, strobe_n, capture_p, capture_n);

        #1000;
        bp = strobe_p;
        bn = strobe_n;
        g  = stale;
        #800;
        strobe = 1'b1;
        #400;
        bp = capture_p;
        bn = capture_n;
        g  = group_bits;
        #800;
        capture = 1'b1;
        #200;
        check_outputs();
        pending       = 1'b1;
        pending_code  = expected[4:0];
        pending_ovr   = expected[5];
        pending_b     = capture_p;
        pending_label = label;
        #200;
        bp = 3'b000;
        bn = 3'b000;
        g  = stale;
        #400;
        strobe = 1'b0;
        #200;
        capture = 1'b0;
    endtask

    // Convert a clean level with the right boundaries
    task automatic convert_level(input int level, input logic [31:0] stale, input string label);
        logic [2:0] rails;
        logic [31:0] mask;
        rails = above(level);
        mask  = group_mask(count_above(rails));
        convert((thermometer(level) & mask) | (stale & ~mask), rails, ~rails, rails, ~rails, stale, label);
    endtask

    // Check the model against a known answer
    task automatic expect_reference(
        input logic [31:0] group_bits,
        input logic [2:0]  strobe_p, strobe_n, capture_p, capture_n,
        input int          code,
        input logic        overrange,
        input string       label
    );
        logic [5:0] got;
        got = reference(group_bits, strobe_p, strobe_n, capture_p, capture_n);
        if (got[4:0] == 5'(code) && got[5] == overrange) begin
            passed++;
            section_passed++;
        end else begin
            failed++;
            section_failed++;
            $display("  FAIL model %s: code %0d OVR %b, expected %0d OVR %b", label, got[4:0], got[5], code, overrange);
        end
    endtask

    task automatic begin_section(input string name);
        section_passed = 0;
        section_failed = 0;
        $display("%s", name);
    endtask

    // Flush the pipeline so that the last sample of a section is checked
    task automatic end_section();
        convert_level(0, 32'd0, "flush");
        pending = 1'b0;
        $display("  %0d passed, %0d failed", section_passed, section_failed);
    endtask

    initial begin : stimulus
        logic [31:0] stale, word, mask;
        logic [2:0]  rails, strobe_p, strobe_n, capture_p, capture_n;
        int level, group, boundary, threshold;

        g = 32'd0;
        bp = 3'b000;
        bn = 3'b000;
        capture = 1'b0;
        strobe = 1'b0;
        RST_N = 1'b0;
        #2500;
        RST_N = 1'b1;
        convert_level(0, 32'd0, "warm-up");
        pending = 1'b0;

        // Clean levels
        begin_section("clean thermometer, every code and overrange");
        for (level = 0; level <= 32; level++) begin
            convert_level(level, 32'd0, $sformatf("level %0d", level));
            expect_reference(thermometer(level), above(level), ~above(level), above(level), ~above(level),
                             level > 31 ? 31 : level, level == 32, $sformatf("level %0d", level));
        end
        for (level = 32; level >= 0; level--) begin
            stale = $random(seed);
            convert_level(level, stale, $sformatf("level %0d, stale others", level));
        end
        end_section();

        // Undecided boundary with stale data elsewhere
        begin_section("boundary undecided at strobe and capture, stale data in other groups");
        for (boundary = 0; boundary < 3; boundary++) begin
            for (int trial = 0; trial < 6; trial++) begin
                level = 8 * (boundary + 1) - 3 + trial;
                rails = above(level);
                stale = $random(seed);
                capture_p = rails;
                capture_n = ~rails;
                capture_p[boundary] = 1'b0;
                capture_n[boundary] = 1'b0;
                convert(stale, capture_p, capture_n, capture_p, capture_n, stale,
                        $sformatf("boundary %0d undecided, level %0d", 8 * (boundary + 1), level));
                expect_reference(stale, capture_p, capture_n, capture_p, capture_n, 8 * (boundary + 1), 1'b0,
                                 $sformatf("boundary %0d undecided", 8 * (boundary + 1)));
            end
        end
        // Rails lost before capture, such as a latch reset early
        for (boundary = 0; boundary < 3; boundary++) begin
            level = 8 * (boundary + 1) + 2;
            rails = above(level);
            stale = $random(seed);
            capture_p = rails;
            capture_n = ~rails;
            capture_p[boundary] = 1'b0;
            capture_n[boundary] = 1'b0;
            convert(stale, rails, ~rails, capture_p, capture_n, stale,
                    $sformatf("boundary %0d decided at strobe, lost at capture", 8 * (boundary + 1)));
            expect_reference(stale, rails, ~rails, capture_p, capture_n, 8 * (boundary + 1), 1'b0,
                             $sformatf("boundary %0d lost at capture", 8 * (boundary + 1)));
        end
        stale = $random(seed);
        convert(stale, 3'b000, 3'b000, 3'b000, 3'b000, stale, "all boundaries undecided");
        expect_reference(stale, 3'b000, 3'b000, 3'b000, 3'b000, 8, 1'b0, "all boundaries undecided");
        stale = $random(seed);
        convert(stale, 3'b001, 3'b000, 3'b001, 3'b000, stale, "boundaries 16 and 24 undecided");
        expect_reference(stale, 3'b001, 3'b000, 3'b001, 3'b000, 16, 1'b0, "boundaries 16 and 24 undecided");
        end_section();

        // Late boundary decisions
        begin_section("boundary undecided at strobe, decided at capture");
        for (boundary = 0; boundary < 3; boundary++) begin
            for (int side = 0; side < 2; side++) begin
                level = 8 * (boundary + 1) - 1 + side;
                rails = above(level);
                strobe_p = rails;
                strobe_n = ~rails;
                strobe_p[boundary] = 1'b0;
                strobe_n[boundary] = 1'b0;
                stale = $random(seed);
                mask = group_mask(count_above(rails));
                // The late group is clocked too late and still reads all zeros
                word = stale & ~mask;
                convert(word, strobe_p, strobe_n, rails, ~rails, stale,
                        $sformatf("late boundary %0d, level %0d", 8 * (boundary + 1), level));
                expect_reference(word, strobe_p, strobe_n, rails, ~rails, 8 * (boundary + 1), 1'b0,
                                 $sformatf("late boundary %0d, level %0d", 8 * (boundary + 1), level));
                // The late group has caught up partly
                word = (thermometer(level) & mask) | (stale & ~mask);
                convert(word, strobe_p, strobe_n, rails, ~rails, stale,
                        $sformatf("late boundary %0d, level %0d, group decided", 8 * (boundary + 1), level));
                expect_reference(word, strobe_p, strobe_n, rails, ~rails, 8 * (boundary + 1), 1'b0,
                                 $sformatf("late boundary %0d, level %0d, group decided", 8 * (boundary + 1), level));
            end
        end
        end_section();

        // Bubbles in the selected group
        begin_section("bubbles in the selected group");
        for (group = 0; group < 4; group++) begin
            for (int ones = 0; ones <= 8; ones++) begin
                level = 8 * group + ones;
                for (int position = 0; position < 8; position++) begin
                    if (position == ones - 1 || position == ones)
                        continue;
                    rails = above(8 * group);
                    mask = group_mask(group);
                    word = thermometer(level) & mask;
                    word[8 * group + position] = ~word[8 * group + position];
                    stale = $random(seed);
                    word = word | (stale & ~mask);
                    convert(word, rails, ~rails, rails, ~rails, stale,
                            $sformatf("group %0d, %0d ones, bit %0d flipped", group, ones, position));
                    // A bubble next to the edge moves it by one, so only the far ones have a known answer
                    if (position <= ones - 3 || position >= ones + 2)
                        expect_reference(word, rails, ~rails, rails, ~rails, level > 31 ? 31 : level,
                                         group == 3 && ones == 8, $sformatf("bubble at level %0d", level));
                end
            end
        end
        // Two bubbles, checked against the model only
        for (int trial = 0; trial < 64; trial++) begin
            level = pick(33);
            rails = above(level);
            group = count_above(rails);
            mask = group_mask(group);
            word = thermometer(level) & mask;
            word[8 * group + (pick(8))] ^= 1'b1;
            word[8 * group + (pick(8))] ^= 1'b1;
            convert(word, rails, ~rails, rails, ~rails, 32'd0, $sformatf("two bubbles near level %0d", level));
        end
        end_section();

        // Boundary decisions one quarter off
        begin_section("boundary decision one quarter too low or too high");
        for (boundary = 0; boundary < 3; boundary++) begin
            threshold = 8 * (boundary + 1);

            level = threshold;
            rails = above(level);
            rails[boundary] = 1'b0;
            mask = group_mask(boundary);
            word = thermometer(level) & mask;
            convert(word, rails, ~rails, rails, ~rails, 32'd0, $sformatf("boundary %0d too low, level %0d", threshold, level));
            expect_reference(word, rails, ~rails, rails, ~rails, threshold, 1'b0, $sformatf("boundary %0d too low", threshold));

            level = threshold - 1;
            rails = above(level);
            rails[boundary] = 1'b1;
            mask = group_mask(boundary + 1);
            word = thermometer(level) & mask;
            convert(word, rails, ~rails, rails, ~rails, 32'd0, $sformatf("boundary %0d too high, level %0d", threshold, level));
            expect_reference(word, rails, ~rails, rails, ~rails, threshold, 1'b0, $sformatf("boundary %0d too high", threshold));
        end
        // Non-thermometer boundary pattern
        rails = 3'b010;
        word = thermometer(13) & group_mask(1);
        convert(word, rails, ~rails, rails, ~rails, 32'd0, "boundary bubble 8 below, 16 above");
        expect_reference(word, rails, ~rails, rails, ~rails, 13, 1'b0, "boundary bubble 8 below, 16 above");
        rails = 3'b101;
        word = thermometer(21) & group_mask(2);
        convert(word, rails, ~rails, rails, ~rails, 32'd0, "boundary bubble 16 below, 8 and 24 above");
        expect_reference(word, rails, ~rails, rails, ~rails, 21, 1'b0, "boundary bubble 16 below, 8 and 24 above");
        end_section();

        // Random sweep
        begin_section($sformatf("random sweep, %0d samples, seed %0d", RANDOM_SAMPLES, SEED));
        for (int trial = 0; trial < RANDOM_SAMPLES; trial++) begin
            level = pick(33);
            rails = above(level);
            stale = $random(seed);
            capture_p = rails;
            if (pick(8) == 0)
                capture_p[pick(3)] ^= 1'b1;
            capture_n = ~capture_p;
            group = count_above(capture_p);
            mask = group_mask(group);
            word = (thermometer(level) & mask) | (stale & ~mask);
            if (pick(4) == 0)
                word[8 * group + (pick(8))] ^= 1'b1;
            strobe_p = capture_p;
            strobe_n = capture_n;
            if (pick(8) == 0) begin
                boundary = pick(3);
                strobe_p[boundary] = 1'b0;
                strobe_n[boundary] = 1'b0;
                if (pick(2) == 0) begin
                    capture_p[boundary] = 1'b0;
                    capture_n[boundary] = 1'b0;
                end
            end
            convert(word, strobe_p, strobe_n, capture_p, capture_n, stale, $sformatf("random sample %0d", trial));
        end
        end_section();

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
