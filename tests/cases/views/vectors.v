// RSP-14T vector list for the comparison with ngspice
`timescale 1ns / 1ps
module vectors;
    supply1 vdd;
    supply0 vss;
    reg wl;
    reg drive;
    reg drive_value;
    reg precharge;
    wire bl;
    wire blb;

    // strong write drivers and a weak precharge keeper on each bitline
    assign bl = drive ? drive_value : 1'bz;
    assign blb = drive ? !drive_value : 1'bz;
    assign (weak0, weak1) bl = precharge ? 1'b1 : 1'bz;
    assign (weak0, weak1) blb = precharge ? 1'b1 : 1'bz;

    rsp14t dut (.BL(bl), .BLB(blb), .WL(wl), .VDD(vdd), .VSS(vss));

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

    // print the value read, 1 for BL high and BLB low, 0 for the reverse
    task read;
        input integer number;
        begin
            drive = 1'b0;
            precharge = 1'b1;
            #1 wl = 1'b1;
            #2;
            if (bl === 1'b1 && blb === 1'b0)
                $display("read_%0d = 1", number);
            else if (bl === 1'b0 && blb === 1'b1)
                $display("read_%0d = 0", number);
            else
                $display("read_%0d = undecided (BL BLB = %b%b)", number, bl, blb);
            wl = 1'b0;
            #1;
        end
    endtask

    initial begin
        wl = 1'b0;
        drive = 1'b0;
        drive_value = 1'b0;
        precharge = 1'b1;

        // write 1, read, write 0, read
        write(1'b1);
        read(1);
        write(1'b0);
        read(2);

        // hold with WL low while the drivers set the bitlines to 1
        precharge = 1'b0;
        drive_value = 1'b1;
        drive = 1'b1;
        #4 drive = 1'b0;
        $display("stored = %b", dut.state);
        $finish;
    end
endmodule
