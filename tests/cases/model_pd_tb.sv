// Test input: the hoiru model's fptat with pd high, low, unknown and high again.
`timescale 1ns / 1ps

module model_pd_tb;
    logic pd = 1'b1;
    logic fref = 1'b0;
    logic fptat;
    int rises = 0;

    hoiru_model #(.STEP(20.0e-9)) dut (
        .vdd(1.2), .vss(0.0), .pd(pd), .fref(fref), .vref(0.6), .fptat(fptat)
    );

    always #500 fref = ~fref;
    always @(posedge fptat) rises++;

    initial begin
        #2000;
        $display("pd high: fptat %b, rises %0d", fptat, rises);
        pd = 1'b0;
        #60000;
        $display("pd low: rises %0d", rises);
        pd = 1'bx;
        #1000;
        $display("pd unknown: fptat %b", fptat);
        pd = 1'b1;
        rises = 0;
        #2000;
        $display("pd high again: fptat %b, rises %0d", fptat, rises);
        $finish;
    end
endmodule
