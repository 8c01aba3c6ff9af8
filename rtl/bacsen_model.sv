`timescale 1ns / 1ps

module bacsen_model #(
    parameter string CORNER = "tt",
    parameter int WORDS = 16,
    localparam int ADDR_BITS = $clog2(WORDS)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [ADDR_BITS-1:0] addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

    // stage delays in ns, currents in A, capacitances in F, voltages in V
    real t_clk_acc;
    real t_settle;
    real t_en_wl;
    real t_wl_sae;
    real i_read;
    real c_bitline;
    real dv_sense;
    real t_sense_rise;
    real t_sense_fall;
    real tau_sense;
    real dv_min;
    real t_write;
    real t_setup;
    real t_hold;

    // bit-line differential at sae of the last read
    real dv_bitline;

    logic [15:0] memory [WORDS];
    logic [ADDR_BITS-1:0] addr_q;
    logic [15:0] din_q;
    logic        rd;
    logic        wr;
    logic        acc;

    `include "bacsen_timing.svh"

    string corner_name;
    string timing_file;

    // Icarus passes a string parameter to a string argument as a bit vector, so copy it first
    initial begin
        corner_name = CORNER;
        dout = 'x;
        for (int word = 0; word < WORDS; word++)
            memory[word] = 'x;
        if (!load_corner(corner_name))
            $fatal(1, "bacsen_model: no timing for corner %s", CORNER);
        if ($value$plusargs("bacsen_timing=%s", timing_file))
            read_timing(timing_file);
    end

    // input capture and access window
    // pre_n here simply follows acc, so the latches open as clk falls
    bacsen_ctrl #(
        .ADDR_BITS(ADDR_BITS)
    ) controller (
        .clk(clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .din(din), .pre_n(acc),
        .addr_q(addr_q), .din_q(din_q), .rd(rd), .wr(wr), .acc(acc)
    );

    // timing file: one "name value" a line, every name once
    task automatic read_timing(input string path);
        integer file;
        integer count;
        string name;
        real value;
        int seen;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bacsen_model: cannot open %s", path);
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == -1)
                break;
            if (count != 2)
                $fatal(1, "bacsen_model: unreadable line in %s", path);
            if (!set_parameter(name, value))
                $fatal(1, "bacsen_model: unknown name %s in %s", name, path);
            seen++;
        end
        $fclose(file);
        if (seen != 14)
            $fatal(1, "bacsen_model: %s sets %0d of the 14 timing values", path, seen);
    endtask

    // Icarus compares a string with case labels as bit vectors, so the names are tested with ==
    function automatic bit set_parameter(input string name, input real value);
        set_parameter = 1'b1;
        if (name == "t_clk_acc") t_clk_acc = value;
        else if (name == "t_settle") t_settle = value;
        else if (name == "t_en_wl") t_en_wl = value;
        else if (name == "t_wl_sae") t_wl_sae = value;
        else if (name == "i_read") i_read = value;
        else if (name == "c_bitline") c_bitline = value;
        else if (name == "dv_sense") dv_sense = value;
        else if (name == "t_sense_rise") t_sense_rise = value;
        else if (name == "t_sense_fall") t_sense_fall = value;
        else if (name == "tau_sense") tau_sense = value;
        else if (name == "dv_min") dv_min = value;
        else if (name == "t_write") t_write = value;
        else if (name == "t_setup") t_setup = value;
        else if (name == "t_hold") t_hold = value;
        else set_parameter = 1'b0;
    endfunction

    // bit-line differential when sae fires, and the latch's regeneration from it
    function automatic real sense_delay(input bit rising);
        real base;
        base = rising ? t_sense_rise : t_sense_fall;
        return base + tau_sense * $ln(dv_sense / dv_bitline);
    endfunction

    // setup and hold window around every rising clk
    realtime last_edge = -1.0e9;
    realtime last_control_change = -1.0e9;
    realtime last_address_change = -1.0e9;
    realtime last_data_change = -1.0e9;
    logic    control_broken = 1'b0;
    logic    address_broken = 1'b0;
    logic    data_broken = 1'b0;

    // values that en and we may have held at the edge, an unknown counting as both
    logic en_last = 1'bx;
    logic we_last = 1'bx;
    logic en_moved_from = 1'bx;
    logic we_moved_from = 1'bx;
    logic en_may_high = 1'b1;
    logic en_may_low = 1'b1;
    logic we_may_high = 1'b1;
    logic we_may_low = 1'b1;

    always @(en or we) begin
        en_moved_from = en_last;
        we_moved_from = we_last;
        en_last = en;
        we_last = we;
        last_control_change = $realtime;
        if ($realtime - last_edge < t_hold) begin
            control_broken = 1'b1;
            en_may_high = en_may_high || en !== 1'b0;
            en_may_low = en_may_low || en !== 1'b1;
            we_may_high = we_may_high || we !== 1'b0;
            we_may_low = we_may_low || we !== 1'b1;
        end
    end

    always @(addr) begin
        last_address_change = $realtime;
        if ($realtime - last_edge < t_hold)
            address_broken = 1'b1;
    end

    always @(din) begin
        last_data_change = $realtime;
        if ($realtime - last_edge < t_hold)
            data_broken = 1'b1;
    end

    always @(posedge clk) begin
        last_edge = $realtime;
        control_broken = ($realtime - last_control_change < t_setup);
        en_may_high = en !== 1'b0 || (control_broken && en_moved_from !== 1'b0);
        en_may_low = en !== 1'b1 || (control_broken && en_moved_from !== 1'b1);
        we_may_high = we !== 1'b0 || (control_broken && we_moved_from !== 1'b0);
        we_may_low = we !== 1'b1 || (control_broken && we_moved_from !== 1'b1);
        address_broken = ($realtime - last_address_change < t_setup);
        data_broken = ($realtime - last_data_change < t_setup);
    end

    // An access that rst_n cuts leaves its word unknown: the cleared address and command
    // move under the open window, so word 0 may take the cleared data too.
    logic       access_open = 1'b0;
    logic       access_cut = 1'b0;
    logic       access_write;
    logic [ADDR_BITS-1:0] access_addr;

    always @(posedge clk) begin
        access_open = rst_n !== 1'b0 && en !== 1'b0;
        access_cut = 1'b0;
        access_write = we;
        access_addr = addr;
    end

    always @(negedge clk)
        access_open = 1'b0;

    always @(negedge rst_n)
        if (access_open) begin
            access_cut = 1'b1;
            if (access_write !== 1'b0) begin
                lose_word(access_addr, 1'b0);
                memory[0] = 'x;
            end
            if (access_write !== 1'b1)
                dout = 'x;
        end

    // one access a rising edge; every strobe starts from en_s
    always @(posedge clk) begin
        #(t_clk_acc + t_settle);
        if (acc !== 1'b0 || (control_broken && en_may_high)) begin
            if ((control_broken && en_may_high) || address_broken || (wr && data_broken) || acc === 1'bx
                    || ^{rd, wr, addr_q} === 1'bx)
                corrupt();
            else if (wr)
                write_word(addr_q, din_q);
            else if (rd)
                read_word(addr_q);
        end
    end

    task automatic write_word(input logic [ADDR_BITS-1:0] row, input logic [15:0] data);
        // the word is lost if clk falls, closing the word lines, before the cell flips
        #(t_en_wl + t_write);
        if (!access_cut)
            memory[row] = (clk === 1'b1) ? data : 'x;
    endtask

    task automatic read_word(input logic [ADDR_BITS-1:0] row);
        logic [15:0] word;
        logic [15:0] rising;
        logic [15:0] falling;
        real first;
        real second;
        #(t_en_wl);
        word = memory[row];
        dv_bitline = i_read * t_wl_sae * 1.0e-9 / c_bitline;
        #(t_wl_sae);
        if (dv_bitline < dv_min)
            word = 'x;

        // rising and falling outputs settle at their own times
        for (int b = 0; b < 16; b++) begin
            rising[b] = (word[b] === 1'b1) && (dout[b] !== 1'b1);
            falling[b] = (word[b] !== 1'b1) && (word[b] !== dout[b]);
        end
        first = sense_delay(1'b1) < sense_delay(1'b0) ? sense_delay(1'b1) : sense_delay(1'b0);
        second = sense_delay(1'b1) < sense_delay(1'b0) ? sense_delay(1'b0) : sense_delay(1'b1);
        #(first);
        update(word, sense_delay(1'b1) < sense_delay(1'b0) ? rising : falling);
        #(second - first);
        update(word, sense_delay(1'b1) < sense_delay(1'b0) ? falling : rising);
    endtask

    task automatic update(input logic [15:0] word, input logic [15:0] changing);
        if (access_cut)
            return;
        for (int b = 0; b < 16; b++)
            if (changing[b])
                dout[b] = word[b];
    endtask

    // every word is lost when the row is not known
    task automatic lose_word(input logic [ADDR_BITS-1:0] row, input bit any_row);
        if (any_row || ^row === 1'bx)
            for (int word = 0; word < WORDS; word++)
                memory[word] = 'x;
        else
            memory[row] = 'x;
    endtask

    // the word that the access may write and dout are lost when an input moved inside the window
    task automatic corrupt();
        logic may_write;
        logic may_read;
        may_write = control_broken ? en_may_high && we_may_high : wr !== 1'b0;
        may_read = control_broken ? en_may_high && we_may_low : rd !== 1'b0;
        if (may_write)
            lose_word(addr_q, address_broken);
        if (may_read)
            dout = 'x;
    endtask

endmodule
