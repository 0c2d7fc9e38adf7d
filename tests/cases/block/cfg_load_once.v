// Loads two codes into the configuration register of skew_shift and prints what it holds.
`timescale 1ns / 1ps
module cfg_load_once;
    reg        clk = 0;
    reg        rst_n = 0;
    reg        cfg_load = 0;
    reg  [1:0] cfg_code = 2'b00;
    reg  [7:0] din = 8'h00;
    wire [7:0] dout;

    skew_shift dut (.clk(clk), .rst_n(rst_n), .cfg_load(cfg_load), .cfg_code(cfg_code),
                    .din(din), .dout(dout));

    always #2.5 clk = ~clk;

    task load(input [1:0] code);
        begin
            @(negedge clk) cfg_code = code; cfg_load = 1;
            @(negedge clk) cfg_load = 0;
            @(negedge clk) $display("code %b selects %b%b", code, dut.keep_pdly.S1, dut.keep_pdly.S0);
        end
    endtask

    initial begin
        #12 rst_n = 1;
        @(negedge clk) $display("reset selects %b%b", dut.keep_pdly.S1, dut.keep_pdly.S0);
        load(2'b10);
        load(2'b01);
        load(2'b11);
        $display("done");
        $finish;
    end
endmodule
