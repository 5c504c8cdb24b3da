// StrongARM behavioural model testbench
`timescale 1ns / 1ps
module tb_strongarm;
    supply1 vdd;
    supply0 vss;
    reg clk;
    reg [63:0] inp;
    reg [63:0] inn;
    integer failures;
    wire outp;
    wire outn;

    strongarm dut (.CLK(clk), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn), .VDD(vdd), .VSS(vss));

    task check;
        input [8*48:1] name;
        input [1:0] expected;
        begin
            if ({outp, outn} === expected)
                $display("PASS %0s: OUTP OUTN = %b", name, {outp, outn});
            else begin
                $display("FAIL %0s: OUTP OUTN = %b, expected %b", name, {outp, outn}, expected);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
        failures = 0;
        clk = 1'b0;

        // reset with INP above INN
        inp = $realtobits(1.2);
        inn = $realtobits(1.15);
        #1 check("reset while CLK is low", 2'b00);

        // INP above INN raises OUTP
        #1 clk = 1'b1;
        #1 check("INP above INN", 2'b10);

        // the decision holds when the inputs swap while CLK is high
        inp = $realtobits(1.15);
        inn = $realtobits(1.2);
        #1 check("decision held while CLK is high", 2'b10);

        // reset, then INN above INP raises OUTN
        clk = 1'b0;
        #1 check("reset after INP decided", 2'b00);
        #1 clk = 1'b1;
        #1 check("INN above INP", 2'b01);
        clk = 1'b0;
        #1 check("reset after INN decided", 2'b00);

        // a difference of 1 mV decides in both orders
        inp = $realtobits(1.2);
        inn = $realtobits(1.199);
        #1 clk = 1'b1;
        #1 check("INP 1 mV above INN", 2'b10);
        clk = 1'b0;
        inp = $realtobits(1.199);
        inn = $realtobits(1.2);
        #1 clk = 1'b1;
        #1 check("INN 1 mV above INP", 2'b01);
        clk = 1'b0;

        // equal inputs leave the decision unknown
        inp = $realtobits(1.2);
        inn = $realtobits(1.2);
        #1 clk = 1'b1;
        #1 check("equal inputs", 2'bxx);
        clk = 1'b0;
        #1 check("reset after equal inputs", 2'b00);

        if (failures != 0)
            $fatal(1, "%0d checks failed", failures);
        $display("all checks passed");
        $finish;
    end
endmodule
