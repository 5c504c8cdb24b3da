// RSP-14T behavioural model testbench
`timescale 1ns / 1ps
module tb_rsp14t;
    supply1 vdd;
    supply0 vss;
    reg wl;
    reg drive;
    reg drive_value;
    reg precharge;
    reg bl_seen;
    reg blb_seen;
    integer failures;
    wire bl;
    wire blb;

    // strong write drivers and a weak precharge keeper on each bitline
    assign bl = drive ? drive_value : 1'bz;
    assign blb = drive ? !drive_value : 1'bz;
    assign (weak0, weak1) bl = precharge ? 1'b1 : 1'bz;
    assign (weak0, weak1) blb = precharge ? 1'b1 : 1'bz;

    rsp14t dut (.BL(bl), .BLB(blb), .WL(wl), .VDD(vdd), .VSS(vss));

    task check;
        input [8*48:1] name;
        input [1:0] actual;
        input [1:0] expected;
        begin
            if (actual === expected)
                $display("PASS %0s: BL BLB = %b", name, actual);
            else begin
                $display("FAIL %0s: BL BLB = %b, expected %b", name, actual, expected);
                failures = failures + 1;
            end
        end
    endtask

    task write;
        input value;
        begin
            precharge = 1'b0;
            drive_value = value;
            drive = 1'b1;
            #1 wl = 1'b1;
            #2 wl = 1'b0;
            #1 drive = 1'b0;
        end
    endtask

    task read;
        begin
            precharge = 1'b1;
            #1 wl = 1'b1;
            #2 bl_seen = bl;
            blb_seen = blb;
            wl = 1'b0;
            #1;
        end
    endtask

    task floating_pulse;
        begin
            precharge = 1'b0;
            drive = 1'b0;
            #1 wl = 1'b1;
            #2 bl_seen = bl;
            blb_seen = blb;
            wl = 1'b0;
            #1;
        end
    endtask

    initial begin
        failures = 0;
        wl = 1'b0;
        drive = 1'b0;
        drive_value = 1'b0;
        precharge = 1'b1;

        // write 1 and read it: BL stays high, BLB falls
        write(1'b1);
        read;
        check("read after write 1", {bl_seen, blb_seen}, 2'b10);

        // write 0 and read it: BL falls, BLB stays high
        write(1'b0);
        read;
        check("read after write 0", {bl_seen, blb_seen}, 2'b01);

        // hold with the drivers set to 1 while WL stays low
        precharge = 1'b0;
        drive_value = 1'b1;
        drive = 1'b1;
        #5 drive = 1'b0;
        read;
        check("read after hold against driven 1", {bl_seen, blb_seen}, 2'b01);

        // pulse WL with both bitlines floating, a stored 0 pulls only BL
        floating_pulse;
        check("floating WL pulse on a stored 0", {bl_seen, blb_seen}, 2'b0z);
        read;
        check("read after floating pulse on 0", {bl_seen, blb_seen}, 2'b01);

        // the same on a stored 1
        write(1'b1);
        floating_pulse;
        check("floating WL pulse on a stored 1", {bl_seen, blb_seen}, 2'bz0);
        read;
        check("read after floating pulse on 1", {bl_seen, blb_seen}, 2'b10);

        // idle bitlines stay precharged while WL is low
        precharge = 1'b1;
        #1 check("precharged bitlines with WL low", {bl, blb}, 2'b11);

        if (failures != 0)
            $fatal(1, "%0d checks failed", failures);
        $display("all checks passed");
        $finish;
    end
endmodule
