// Behavioural model of the sense amplifier senseamp for digital simulation.
`timescale 1ps / 1fs

module senseamp #(
    // Enable to output, the worst entry of the delay row in the results of
    // the sense amplifier note, the first decision at ss_cold
    parameter real DELAY_PS = 528.8
) (
    input  wire BL,
    input  wire BLB,
    input  wire SAE,
    output reg  Q,
    output reg  QB
`ifdef USE_POWER_PINS
    ,
    inout  wire VDD,
    inout  wire VSS
`endif
);

    // POWER
`ifdef USE_POWER_PINS
    wire powered = (VDD === 1'b1) && (VSS === 1'b0);
`else
    wire powered = 1'b1;
`endif

    // READ
    // Each change of SAE is counted, and a rise's count returns DELAY_PS
    // later. Only a count that no later change has overtaken decides, so an
    // enable pulse shorter than DELAY_PS leaves both outputs low, though the
    // transistors at a faster corner may pulse one of them. Falls are counted
    // too, so that a rise never finds the previous read's count returned.
    // Reals start at 0, so the counts need no initial block racing the first edge.
    real edges;
    real ready;
    reg q_read;
    reg qb_read;
    always @(SAE) begin
        edges <= edges + 1;
        if (SAE === 1'b1) begin
            ready <= #(DELAY_PS) edges + 1;
            // 1 marks the higher bitline, and anything but one higher line reads X
            case ({BL, BLB})
                2'b10:   {q_read, qb_read} <= 2'b10;
                2'b01:   {q_read, qb_read} <= 2'b01;
                default: {q_read, qb_read} <= 2'bxx;
            endcase
        end
    end

    // OUTPUTS
    // The outputs fall with SAE, where the transistors hold them about 270 ps
    // longer at tt, which the model does not credit
    always @* begin
        if (!powered) begin
            {Q, QB} = 2'bxx;
        end else if (SAE === 1'b0) begin
            {Q, QB} = 2'b00;
        end else if (SAE !== 1'b1) begin
            {Q, QB} = 2'bxx;
        end else if (edges == 0 || ready != edges) begin
            {Q, QB} = 2'b00;
        end else begin
            {Q, QB} = {q_read, qb_read};
        end
    end

endmodule
