// Self-checking bench of the behavioural sense amplifier, one line per check.
`timescale 1ps / 1fs

module senseamp_tb;

    reg BL;
    reg BLB;
    reg SAE;
    wire Q;
    wire QB;
`ifdef USE_POWER_PINS
    reg VDD_drive;
    reg VSS_drive;
    wire VDD = VDD_drive;
    wire VSS = VSS_drive;
`endif

    senseamp dut (
        .BL(BL),
        .BLB(BLB),
        .SAE(SAE),
        .Q(Q),
        .QB(QB)
`ifdef USE_POWER_PINS
        ,
        .VDD(VDD),
        .VSS(VSS)
`endif
    );

    real delay;
    real start;
    real last_change;
    integer changes;
    integer failures;

    // OUTPUT EVENTS
    always @(Q or QB) begin
        last_change = $realtime;
        changes = changes + 1;
    end

    task watch;
        begin
            start = $realtime;
            changes = 0;
        end
    endtask

    // A check prints 'pass NAME' or 'fail NAME: what was seen'
    task expect_outputs(input [255:0] name, input [1:0] expected);
        begin
            if ({Q, QB} === expected)
                $display("pass %0s", name);
            else begin
                $display("fail %0s: Q QB are %b %b at %.3f ps, expected %b %b",
                         name, Q, QB, $realtime, expected[1], expected[0]);
                failures = failures + 1;
            end
        end
    endtask

    task expect_changes(input [255:0] name, input integer count, input real time_ps);
        begin
            if (changes == count && (count == 0 || (last_change - time_ps < 0.001 && time_ps - last_change < 0.001)))
                $display("pass %0s", name);
            else begin
                $display("fail %0s: %0d output changes, the last at %.3f ps, expected %0d at %.3f ps",
                         name, changes, last_change, count, time_ps);
                failures = failures + 1;
            end
        end
    endtask

    // A read: data set with SAE low, a rise, and the outputs watched from it
    task rise(input bl_level, input blb_level);
        begin
            BL = bl_level;
            BLB = blb_level;
            #100;
            SAE = 1'b1;
            watch;
        end
    endtask

    task fall;
        begin
            SAE = 1'b0;
            watch;
        end
    endtask

    initial begin
        failures = 0;
        changes = 0;
        delay = dut.DELAY_PS;
        $display("delay_ps = %.3f", delay);
`ifdef USE_POWER_PINS
        VDD_drive = 1'b1;
        VSS_drive = 1'b0;
`endif
        BL = 1'b1;
        BLB = 1'b1;
        SAE = 1'b0;
        #1000;

        // SAE LOW
        {BL, BLB} = 2'b10;
        #100 expect_outputs("low_while_disabled_bl", 2'b00);
        {BL, BLB} = 2'b01;
        #100 expect_outputs("low_while_disabled_blb", 2'b00);
        {BL, BLB} = 2'b11;
        #100 expect_outputs("low_while_disabled_equal", 2'b00);
        {BL, BLB} = 2'bx0;
        #100 expect_outputs("low_while_disabled_unknown", 2'b00);

        // READS
        rise(1'b1, 1'b0);
        #(delay - 0.001) expect_outputs("read_bl_low_before_delay", 2'b00);
        #(1.001) expect_outputs("read_bl_q_high", 2'b10);
        expect_changes("read_bl_edge_at_delay", 1, start + delay);
        watch;
        {BL, BLB} = 2'b01;
        #200 {BL, BLB} = 2'b11;
        #200 {BL, BLB} = 2'bxz;
        #200 expect_outputs("read_bl_held", 2'b10);
        expect_changes("read_bl_held_steady", 0, 0.0);
        #400 fall;
        #0.001 expect_outputs("read_bl_reset_on_fall", 2'b00);
        expect_changes("read_bl_reset_at_fall", 1, start);
        #2000;

        rise(1'b0, 1'b1);
        #(delay - 0.001) expect_outputs("read_blb_low_before_delay", 2'b00);
        #(1.001) expect_outputs("read_blb_qb_high", 2'b01);
        expect_changes("read_blb_edge_at_delay", 1, start + delay);
        watch;
        {BL, BLB} = 2'b10;
        #600 expect_outputs("read_blb_held", 2'b01);
        expect_changes("read_blb_held_steady", 0, 0.0);
        fall;
        #0.001 expect_outputs("read_blb_reset_on_fall", 2'b00);
        expect_changes("read_blb_reset_at_fall", 1, start);
        #2000;

        // EQUAL OR UNKNOWN BITLINES
        rise(1'b1, 1'b1);
        #(delay - 0.001) expect_outputs("equal_high_low_before_delay", 2'b00);
        #(1.001) expect_outputs("equal_high_unknown", 2'bxx);
        expect_changes("equal_high_edge_at_delay", 1, start + delay);
        fall;
        #1 expect_outputs("equal_high_reset_on_fall", 2'b00);
        #2000;
        rise(1'b0, 1'b0);
        #(delay + 1) expect_outputs("equal_low_unknown", 2'bxx);
        fall;
        #2000;
        rise(1'bx, 1'b0);
        #(delay + 1) expect_outputs("unknown_bl_unknown", 2'bxx);
        fall;
        #2000;

        // SAE FALLS BEFORE THE DELAY
        rise(1'b1, 1'b0);
        #(delay / 2) fall;
        #(2 * delay) expect_outputs("short_pulse_stays_low", 2'b00);
        expect_changes("short_pulse_no_change", 0, 0.0);
        #2000;
        // a second read starts before the first one's delay has passed
        rise(1'b1, 1'b0);
        #(delay / 2) expect_changes("pulse_then_read_first_quiet", 0, 0.0);
        fall;
        #(delay / 4);
        {BL, BLB} = 2'b01;
        SAE = 1'b1;
        watch;
        #(delay - 0.001) expect_outputs("pulse_then_read_low_before_delay", 2'b00);
        #(1.001) expect_outputs("pulse_then_read_second_data", 2'b01);
        expect_changes("pulse_then_read_edge_at_delay", 1, start + delay);
        fall;
        #2000;

        // UNKNOWN ENABLE
        {BL, BLB} = 2'b10;
        SAE = 1'bx;
        #10 expect_outputs("unknown_enable_unknown", 2'bxx);
        SAE = 1'b0;
        #10 expect_outputs("unknown_enable_then_low", 2'b00);
        #2000;

`ifdef USE_POWER_PINS
        // POWER
        rise(1'b1, 1'b0);
        #(delay + 1) expect_outputs("powered_read", 2'b10);
        VDD_drive = 1'b0;
        #1 expect_outputs("unpowered_vdd_low", 2'bxx);
        VDD_drive = 1'b1;
        VSS_drive = 1'b1;
        #1 expect_outputs("unpowered_vss_high", 2'bxx);
        VSS_drive = 1'bz;
        #1 expect_outputs("unpowered_vss_open", 2'bxx);
        VSS_drive = 1'b0;
        #1 expect_outputs("powered_again", 2'b10);
        fall;
        #2000;
`endif

        $display("done, %0d failed", failures);
        $finish;
    end

endmodule
