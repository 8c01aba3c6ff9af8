module bacsen_ctrl #(
    parameter int ADDR_BITS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [ADDR_BITS-1:0] addr,
    input  logic [15:0] din,
    input  logic        pre_n,
    output logic [ADDR_BITS-1:0] addr_q,
    output logic [15:0] din_q,
    output logic        rd,
    output logic        wr,
    output logic        acc
);

    logic        clk_buf;
    logic        capture_open;
    logic        window;
    logic        en_held;
    logic        we_held;
    logic        we_n;
    logic        rd_next;
    logic        wr_next;
    logic [ADDR_BITS-1:0] addr_held;
    logic [15:0] din_held;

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

    // Every input reaches its latch through a buffer, so that it holds past the
    // closing edge by the buffer's delay in the slow Liberty view, where the clock
    // buffer and capture gate are slower than on the transistors.
    sky130_fd_sc_hd__buf_1 enable_hold (
        .A(en),
        .X(en_held)
    );

    sky130_fd_sc_hd__buf_1 write_hold (
        .A(we),
        .X(we_held)
    );

    // rd takes an inverter and an and2, which pass a falling we 0.25 ns sooner at ss
    // than a nor2b, whose two series pFETs set the setup time
    sky130_fd_sc_hd__inv_1 read_hold (
        .A(we),
        .Y(we_n)
    );

    sky130_fd_sc_hd__and2_1 read_command (
        .A(en_held),
        .B(we_n),
        .X(rd_next)
    );

    sky130_fd_sc_hd__and2_1 write_command (
        .A(en_held),
        .B(we_held),
        .X(wr_next)
    );

    for (genvar i = 0; i < ADDR_BITS; i++) begin : address_hold
        sky130_fd_sc_hd__buf_1 buffer (
            .A(addr[i]),
            .X(addr_held[i])
        );
    end

    for (genvar i = 0; i < 16; i++) begin : data_hold
        sky130_fd_sc_hd__buf_1 buffer (
            .A(din[i]),
            .X(din_held[i])
        );
    end

    for (genvar i = 0; i < ADDR_BITS; i++) begin : address_latch
        sky130_fd_sc_hd__dlrtp_2 latch (
            .D(addr_held[i]),
            .GATE(capture_open),
            .RESET_B(rst_n),
            .Q(addr_q[i])
        );
    end

    for (genvar i = 0; i < 16; i++) begin : data_latch
        sky130_fd_sc_hd__dlrtp_1 latch (
            .D(din_held[i]),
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
    // The gate takes en itself. A flop's copy would run every access a cycle late, and
    // the latched copy would lengthen the setup time by the latch. rst_n holds acc low
    // after the gate, so en reaches the gate's latch through no logic.
    sky130_fd_sc_hd__dlclkp_2 access_gate (
        .CLK(clk_buf),
        .GATE(en),
        .GCLK(window)
    );

    sky130_fd_sc_hd__and2_4 access_reset (
        .A(window),
        .B(rst_n),
        .X(acc)
    );

endmodule
