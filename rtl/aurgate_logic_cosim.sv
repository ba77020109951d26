// Aurgate logic for d_cosim

`timescale 1ps / 1ps

// The input vector is split in two ports because the Icarus shim of d_cosim
// (ivlng) holds at most 32 bits in a port and corrupts wider ones. The shim
// maps the SPICE list onto the ports in order, most significant bit first,
// so the list is din[40] down to din[0] exactly as for one 41-bit port.
module aurgate_logic_cosim (
    input  logic [40:32] din_upper,
    input  logic [31:0]  din_lower,
    output logic [8:0]   dout
);

    logic [40:0] din;
    assign din = {din_upper, din_lower};

    aurgate_logic logic_core (
        .g       (din[31:0]),
        .bp      (din[34:32]),
        .bn      (din[37:35]),
        .capture (din[38]),
        .strobe  (din[39]),
        .RST_N   (din[40]),
        .D       (dout[4:0]),
        .OVR     (dout[5]),
        .B       (dout[8:6])
    );

endmodule
