module bacsen_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        rd,
    output logic        wr,
    output logic        acc
);

    logic clk_buf;
    logic gate_en;

    // clkbuf_16 keeps the flop clock edge under 0.1 ns at ss
    sky130_fd_sc_hd__clkbuf_16 clock_buffer (
        .A(clk),
        .X(clk_buf)
    );

    // input registers
    always_ff @(posedge clk_buf or negedge rst_n) begin
        if (!rst_n) begin
            addr_q <= '0;
            din_q  <= '0;
            rd     <= 1'b0;
            wr     <= 1'b0;
        end else begin
            addr_q <= addr;
            din_q  <= din;
            rd     <= en & ~we;
            wr     <= en & we;
        end
    end

    // access window
    // The gate takes en itself because the latch closes at the edge that loads
    // addr_q, rd and wr; a registered enable would run every access a cycle late.
    // rst_n holds the window shut while the controller is in reset.
    assign gate_en = en & rst_n;

    sky130_fd_sc_hd__dlclkp_2 access_gate (
        .CLK(clk_buf),
        .GATE(gate_en),
        .GCLK(acc)
    );

endmodule
