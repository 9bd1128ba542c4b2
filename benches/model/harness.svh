// The biquad model in mode 00 with the transistor benches' 2 MHz clock, and the table that a
// bench writes one row a clock into; shared by tone_tb and overload_tb, each of which declares
// vin and SG before it includes this and drives irst.

real vout, tout;
logic clk = 1'b0;
logic irst = 1'b1;

kulna_biquad #(
    `KULNA_PARAMETERS
) dut (
    .VIN(vin), .SG(SG), .VB(0.6), .CLK(clk), .MODE1(1'b0), .MODE0(1'b0), .IRST(irst),
    .VOUT(vout), .TOUT(tout)
);

// CLOCK
// 2 MHz, first rising edge at 250 ns as on the transistor benches
initial begin
    #250;
    forever begin
        clk = 1'b1;
        #250;
        clk = 1'b0;
        #250;
    end
end

// RECORD
// Opens the table named by +table=PATH and writes its header; a bench writes its rows 2 ns before
// each rising edge, the transistor benches' sampling instant.
integer record;

task automatic open_table;
    string path;
    if (!$value$plusargs("table=%s", path)) begin
        $display("Error: no +table=PATH");
        $finish;
    end
    record = $fopen(path, "w");
    if (record == 0) begin
        $display("Error: cannot write %s", path);
        $finish;
    end
    $fdisplay(record, "time v(vout) v(vin_source)");
endtask
