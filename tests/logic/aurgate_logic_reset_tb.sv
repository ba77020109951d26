// Aurgate logic reset test

`timescale 1ps / 1ps

module aurgate_logic_reset_tb;

    localparam int SEED = 4243;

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
    int unknown = 0;
    int seed = SEED;

    // Count unknown output bits
    task automatic check_known(input string label, input logic expect_zero);
        logic [8:0] outputs;
        int bits;
        outputs = {B, OVR, D};
        bits = 0;
        for (int i = 0; i < 9; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bits++;
        end
        unknown += bits;
        if (bits == 0 && (!expect_zero || outputs === 9'd0)) begin
            passed++;
            $display("  %s: D=%b OVR=%b B=%b", label, D, OVR, B);
        end else begin
            failed++;
            $display("  FAIL %s: D=%b OVR=%b B=%b, %0d unknown bits", label, D, OVR, B, bits);
        end
    endtask

    task automatic drive_unknown();
        g = 'x;
        bp = 'x;
        bn = 'x;
    endtask

    task automatic drive_random();
        g = $random(seed);
        bp = $random(seed);
        bn = $random(seed);
    endtask

    // Run one clock period with the given inputs held
    task automatic cycle(input logic known);
        if (known)
            drive_random();
        else
            drive_unknown();
        #1800 strobe = 1'b1;
        #1200 capture = 1'b1;
        #800  strobe = 1'b0;
        #200  capture = 1'b0;
    endtask

    initial begin
        $display("reset with unknown inputs and clocks");
        drive_unknown();
        capture = 1'bx;
        strobe = 1'bx;
        RST_N = 1'bx;
        #1000;
        RST_N = 1'b0;
        #100;
        check_known("reset asserted, clocks unknown", 1'b1);
        capture = 1'b0;
        strobe = 1'b0;
        #100;
        check_known("reset asserted, clocks low", 1'b1);

        $display("clocks running in reset");
        cycle(1'b0);
        check_known("unknown inputs", 1'b1);
        cycle(1'b1);
        check_known("random inputs", 1'b1);

        $display("clocks running after reset");
        #500;
        RST_N = 1'b1;
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            cycle(1'b1);
            check_known($sformatf("capture edge %0d", edge_count), 1'b0);
        end

        $display("reset asserted between edges");
        #1500;
        RST_N = 1'b0;
        #100;
        check_known("reset asserted mid-period", 1'b1);
        drive_unknown();
        #100;
        check_known("inputs unknown in reset", 1'b1);

        $display("unknown after reset: %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
