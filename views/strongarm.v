// StrongARM comparator, behavioural
module strongarm (
    input wire CLK,
    // INP and INN carry a level in volts as $realtobits, because a Verilog-2005 port cannot
    // be real and a 64-bit vector passes Icarus and Verilator alike
    input wire [63:0] INP,
    input wire [63:0] INN,
    output reg OUTP,
    output reg OUTN,
    inout wire VDD,
    inout wire VSS
);
    real inp_level;
    real inn_level;
    wire powered = (VDD === 1'b1) && (VSS === 1'b0);

    // reset both outputs low while CLK is low, and decide once as CLK rises
    always @(CLK or powered) begin
        inp_level = $bitstoreal(INP);
        inn_level = $bitstoreal(INN);
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            OUTP = 1'bx;
            OUTN = 1'bx;
        end else if (CLK === 1'b0) begin
            OUTP = 1'b0;
            OUTN = 1'b0;
        end else if (^INP === 1'bx || ^INN === 1'bx) begin
            OUTP = 1'bx;
            OUTN = 1'bx;
        end else if (inp_level > inn_level) begin
            OUTP = 1'b1;
            OUTN = 1'b0;
        end else if (inn_level > inp_level) begin
            OUTP = 1'b0;
            OUTN = 1'b1;
        end else begin
            // equal levels leave the latch to its own offset, so no side is known
            OUTP = 1'bx;
            OUTN = 1'bx;
        end
    end
endmodule
