// Group-aware encoder

module aurgate_encoder (
    input  logic [31:0] g,
    input  logic [2:0]  bp,
    input  logic [2:0]  bn,
    input  logic [2:0]  late,
    output logic [4:0]  code,
    output logic        overrange
);

    logic [2:0] undecided;
    logic [1:0] group;
    logic [7:0] selected;
    logic [7:0] corrected;
    logic [3:0] ones;
    logic [5:0] sum;

    // Flag boundaries undecided at the strobe or at capture
    assign undecided = late | ~(bp | bn);

    // Count the boundaries decided above
    // A non-thermometer pattern such as 8 below and 16 above is a boundary
    // bubble. The count settles it, which is the thermometer correction of a
    // single bubble.
    assign group = {1'b0, bp[0]} + {1'b0, bp[1]} + {1'b0, bp[2]};

    // Select the group
    assign selected = g[8 * group +: 8];

    aurgate_bubble_corrector corrector (
        .raw       (selected),
        .corrected (corrected)
    );

    // Count the corrected ones
    always_comb begin
        ones = 4'd0;
        for (int i = 0; i < 8; i++) begin
            ones = ones + {3'b000, corrected[i]};
        end
    end

    assign sum = {1'b0, group, 3'b000} + {2'b00, ones};

    // Pick the code
    // An undecided boundary gives its own code, the lowest one first.
    assign code = undecided[0] ? 5'd8 :
                  undecided[1] ? 5'd16 :
                  undecided[2] ? 5'd24 :
                  overrange    ? 5'd31 : sum[4:0];

    // Flag overrange from the top comparator of group 3
    // A double bubble lower in the group can leave the count at 30 while the
    // top comparator is set, so the flag forces the code to 31.
    assign overrange = ~|undecided & (group == 2'd3) & corrected[7];

endmodule
