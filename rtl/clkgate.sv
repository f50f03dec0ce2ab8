// ----------------------------------------------------------------------
// clkgate.sv  whole-cycle clock gate with alternate-cycle skip rule
// ----------------------------------------------------------------------
// The transistor cell's missing-clock detector is an analog timer that has
// no clock to count with, and its supply detector reads a voltage, so
// neither has a logic view here: the supply is taken as up, and ENR
// follows EN.

module clkgate (
    input  logic CLK,
    input  logic EN,
    input  logic REQ,
    output logic GCLK,
    output logic ENR
);

    logic seen;
    logic arm;
    logic request;
    logic pass;
    logic past;

    // ---- request seen high ----------------------------------------------
    // The latch loads EN rather than a constant 1. Synthesis folds a
    // constant into the latch's gate, and EN then races that gate when it
    // rises with REQ low, which can set the flag without a request.
    always_latch
        if (!EN)
            seen <= 1'b0;
        else if (REQ)
            seen <= EN;

    // ---- first-fall flag ------------------------------------------------
    always_latch
        if (!EN)
            arm <= 1'b0;
        else if (!REQ)
            arm <= seen;

    // ---- request with skip rule -----------------------------------------
    assign request = EN && REQ && !(arm && past);

    // ---- request latch, transparent while CLK is low --------------------
    always_latch
        if (!EN)
            pass <= 1'b0;
        else if (!CLK)
            pass <= request;

    // ---- cycle latch, transparent while CLK is high ---------------------
    always_latch
        if (!EN)
            past <= 1'b0;
        else if (CLK)
            past <= pass;

    // ---- output gate ----------------------------------------------------
    assign GCLK = CLK && pass;

    // ---- rail enable ----------------------------------------------------
    assign ENR = EN;

endmodule
