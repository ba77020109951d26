// Aurgate logic

module aurgate_logic (
    input  logic [31:0] g,
    input  logic [2:0]  bp,
    input  logic [2:0]  bn,
    input  logic        capture,
    input  logic        strobe,
    input  logic        RST_N,
    output logic [4:0]  D,
    output logic        OVR,
    output logic [2:0]  B
);

    logic [2:0]  strobe_bp, strobe_bn;
    logic [31:0] group_q;
    logic [2:0]  bp_q, bn_q, late_q;
    logic [4:0]  code;
    logic        overrange;

    // Register the boundary rails at the strobe
    always_ff @(posedge strobe or negedge RST_N) begin
        if (!RST_N) begin
            strobe_bp <= 3'b000;
            strobe_bn <= 3'b000;
        end else begin
            strobe_bp <= bp;
            strobe_bn <= bn;
        end
    end

    // Capture the raw decisions
    // The strobe flags are moved into the capture domain here, 1.2 ns after
    // the strobe, so that they stay with their own sample.
    always_ff @(posedge capture or negedge RST_N) begin
        if (!RST_N) begin
            group_q <= 32'd0;
            bp_q    <= 3'b000;
            bn_q    <= 3'b000;
            late_q  <= 3'b000;
        end else begin
            group_q <= g;
            bp_q    <= bp;
            bn_q    <= bn;
            late_q  <= ~(strobe_bp | strobe_bn);
        end
    end

    aurgate_encoder encoder (
        .g         (group_q),
        .bp        (bp_q),
        .bn        (bn_q),
        .late      (late_q),
        .code      (code),
        .overrange (overrange)
    );

    // Register the outputs
    always_ff @(posedge capture or negedge RST_N) begin
        if (!RST_N) begin
            D   <= 5'd0;
            OVR <= 1'b0;
            B   <= 3'b000;
        end else begin
            D   <= code;
            OVR <= overrange;
            B   <= bp_q;
        end
    end

endmodule
