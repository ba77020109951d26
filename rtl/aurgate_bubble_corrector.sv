// Bubble corrector

module aurgate_bubble_corrector (
    input  logic [7:0] raw,
    output logic [7:0] corrected
);

    // Pad with a 1 below and a 0 above the group
    logic [9:0] padded;
    assign padded = {1'b0, raw, 1'b1};

    // Take a three-bit majority around every decision
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            corrected[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2]) | (padded[i] & padded[i+2]);
        end
    end

endmodule
