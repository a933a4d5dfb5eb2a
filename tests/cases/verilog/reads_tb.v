// Read sequence of the ngspice deck reads.sp on the behavioural sense amplifier, traced at every change.
`timescale 1ps / 1fs

module reads_tb;

    // TIMES
    // The parameters of reads.sp in ps, with SAE switched at the middle of
    // each of its edges and the bitlines' order at the change of its sources
    localparam real EDGE = 50.0;
    localparam real HIGH = 1500.0;
    localparam real LOW = 1400.0;
    localparam real IDLE = 10000.0;
    localparam real START = 200.0 + 2.0 * EDGE;

    reg BL;
    reg BLB;
    reg SAE;
    wire Q;
    wire QB;

    senseamp dut (
        .BL(BL),
        .BLB(BLB),
        .SAE(SAE),
        .Q(Q),
        .QB(QB)
    );

    initial begin
        $monitor("trace %.3f %b %b %b %b %b", $realtime, SAE, BL, BLB, Q, QB);
        {BL, BLB} = 2'b10;
        SAE = 1'b0;
        #(START) SAE = 1'b1;
        #(HIGH) SAE = 1'b0;
        #(EDGE) {BL, BLB} = 2'b01;
        #(LOW - EDGE) SAE = 1'b1;
        #(HIGH) SAE = 1'b0;
        #(EDGE) {BL, BLB} = 2'b10;
        #(IDLE - EDGE) SAE = 1'b1;
        #(HIGH) SAE = 1'b0;
        #(LOW);
        $monitoroff;
        $display("done %.3f", $realtime);
        $finish;
    end

endmodule
