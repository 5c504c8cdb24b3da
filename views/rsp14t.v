// RSP-14T bitcell, behavioural
module rsp14t (
    inout wire BL,
    inout wire BLB,
    input wire WL,
    inout wire VDD,
    inout wire VSS
);
    reg state;
    wire powered = (VDD === 1'b1) && (VSS === 1'b0);
    wire selected = powered && (WL === 1'b1);
    wire apart = (BL === 1'b0 && BLB === 1'b1) || (BL === 1'b1 && BLB === 1'b0);

    // read: pull the stored-0 side down, weaker than a write driver
    wire pull_bl = selected && (state === 1'b0);
    wire pull_blb = selected && (state === 1'b1);
    wire own_pull = (pull_bl && BL === 1'b0) || (pull_blb && BLB === 1'b0);
    assign (pull0, pull1) BL = selected ? (state ? 1'bz : 1'b0) : 1'bz;
    assign (pull0, pull1) BLB = selected ? (state ? 1'b0 : 1'bz) : 1'bz;

    // start unknown, as a cell does at power-up
    initial state = 1'bx;

    // The read pull alone also sets the bitlines apart, so a write is only a pair that
    // stands apart against it, which takes drivers stronger than the pull.
    always @(WL or BL or BLB or powered or own_pull) begin
        if (!powered)
            state = 1'bx;
        else if (apart && !own_pull && WL === 1'b1)
            state = BL;
        else if (apart && !own_pull && WL !== 1'b0 && BL !== state)
            state = 1'bx;
    end
endmodule
