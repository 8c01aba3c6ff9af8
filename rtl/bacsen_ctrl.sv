module bacsen_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        pre_n,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        rd,
    output logic        wr,
    output logic        acc
);

    logic clk_buf;
    logic capture_open;
    logic gate_en;
    logic rd_next;
    logic wr_next;

    // clkbuf_16 keeps the edge that closes the latches under 0.1 ns at ss
    sky130_fd_sc_hd__clkbuf_16 clock_buffer (
        .A(clk),
        .X(clk_buf)
    );

    // input capture
    // The latches are open only while clk is low and the precharge is on. pre_n falls
    // after every word line is below 10% of vdd and wd_en is off, so a new address never
    // reaches the rows of the access that is closing; clk rising closes them.
    sky130_fd_sc_hd__nor2_4 capture_gate (
        .A(clk_buf),
        .B(pre_n),
        .Y(capture_open)
    );

    assign rd_next = en & ~we;
    assign wr_next = en & we;

    for (genvar i = 0; i < 4; i++) begin : address_latch
        sky130_fd_sc_hd__dlrtp_2 latch (
            .D(addr[i]),
            .GATE(capture_open),
            .RESET_B(rst_n),
            .Q(addr_q[i])
        );
    end

    for (genvar i = 0; i < 16; i++) begin : data_latch
        sky130_fd_sc_hd__dlrtp_1 latch (
            .D(din[i]),
            .GATE(capture_open),
            .RESET_B(rst_n),
            .Q(din_q[i])
        );
    end

    sky130_fd_sc_hd__dlrtp_2 read_latch (
        .D(rd_next),
        .GATE(capture_open),
        .RESET_B(rst_n),
        .Q(rd)
    );

    sky130_fd_sc_hd__dlrtp_2 write_latch (
        .D(wr_next),
        .GATE(capture_open),
        .RESET_B(rst_n),
        .Q(wr)
    );

    // access window
    // The gate takes en itself because its latch closes at the edge that closes the
    // capture latches; a captured enable would run every access a cycle late.
    // rst_n holds the window shut while the controller is in reset.
    assign gate_en = en & rst_n;

    sky130_fd_sc_hd__dlclkp_2 access_gate (
        .CLK(clk_buf),
        .GATE(gate_en),
        .GCLK(acc)
    );

endmodule
