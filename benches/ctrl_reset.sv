`timescale 1ns / 1ps

module ctrl_reset;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'bx;
    logic        we = 1'bx;
    logic [3:0]  addr = 'x;
    logic [15:0] din = 'x;
    wire  [3:0]  addr_q;
    wire  [15:0] din_q;
    wire         rd, wr, acc;

    // the decoder's precharge: off from acc rising until 1.5 ns after clk falls
    logic        pre_n = 1'b0;
    always @(posedge acc) pre_n <= 1'b1;
    always @(negedge clk) pre_n <= #1.5 1'b0;

    bacsen_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .din(din), .pre_n(pre_n),
        .addr_q(addr_q), .din_q(din_q), .rd(rd), .wr(wr), .acc(acc)
    );

    always #5 clk = ~clk;


    wire [22:0] outputs = {addr_q, din_q, rd, wr, acc};
    logic [22:0] unknown = '0;
    logic [22:0] high_in_reset = '0;
    integer samples = 0;

    // sample both clock phases once the first low phase has opened the gate latch
    task automatic sample(input logic in_reset);
        for (int i = 0; i < 23; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
            else if (in_reset && outputs[i] === 1'b1)
                high_in_reset[i] = 1'b1;
        end
        samples++;
    endtask

    initial begin
        // inputs stay unknown through reset
        #12;
        repeat (8) begin
            #2.5 sample(1'b1);
        end

        // release with the macro idle
        @(negedge clk);
        en = 1'b0;
        we = 1'b0;
        addr = '0;
        din = '0;
        #1 rst_n = 1'b1;
        repeat (8) begin
            #2.5 sample(1'b0);
        end

        for (int i = 0; i < 23; i++)
            if (unknown[i] || high_in_reset[i])
                $display("output bit %0d: unknown %0b, high in reset %0b", i, unknown[i], high_in_reset[i]);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("high_outputs_in_reset = %0d", $countones(high_in_reset));
        $finish;
    end

endmodule
