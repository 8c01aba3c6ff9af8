`timescale 1ns / 1ps

module ctrl_bench;

    localparam int random_cycles = 4000;
    localparam real period = 10.0;
    localparam real lead = 6.0;
    localparam real check_at = 9.5;
    localparam real controller_check_at = 2.5;
    // the specification's read access at the worst corner
    localparam real access_limit = 3.0;
    localparam int shown_failures = 20;
    // distance of the moves just outside the window
    localparam real margin = 0.05;
    // a reset inside the high phase, while the word lines are open
    localparam real reset_cut_at = 1.0;

    typedef enum int {
        clean,
        near_setup, near_hold,
        data_setup, data_hold,
        address_setup_read, address_hold_read, address_setup_write,
        we_setup, idle_window,
        idle_we_window, en_setup_write, en_hold_read,
        reset_in_write, reset_in_read
    } timing_case;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'bx;
    logic        we = 1'bx;
    logic [3:0]  addr = 'x;
    logic [15:0] din = 'x;
    wire  [15:0] dout;

    bacsen_model dut (
        .clk(clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .din(din), .dout(dout)
    );

    always #(period / 2) clk = ~clk;

    integer seed = 1;
    integer first_seed;

    logic [15:0] reference [16];
    logic [15:0] expected_dout = 'x;
    timing_case  plan = clean;

    int cycles = 0;
    int reads = 0;
    int writes = 0;
    int unknown_reads = 0;
    int checks = 0;
    int failures = 0;

    function automatic int below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic [15:0] random_data();
        return $random(seed);
    endfunction

    typedef enum int {controller, output_port, memory} failure_kind;
    int controller_failures = 0;
    int dout_failures = 0;
    int memory_failures = 0;

    task automatic fail(input failure_kind kind, input string message);
        failures++;
        case (kind)
            controller: controller_failures++;
            output_port: dout_failures++;
            memory: memory_failures++;
        endcase
        if (failures <= shown_failures)
            $display("FAIL at %0.3f ns, cycle %0d: %s", $realtime, cycles, message);
    endtask

    // dout activity since the last edge
    bit      dout_moved = 1'b0;
    realtime dout_last_move = 0.0;

    always @(dout) begin
        dout_moved = 1'b1;
        dout_last_move = $realtime;
    end

    // scoreboard: inputs sampled at the edge, controller checked in the high phase, results at the end
    logic        edge_en, edge_we, edge_rst_n;
    logic [3:0]  edge_addr;
    logic [15:0] edge_din;
    timing_case  edge_plan;
    realtime     edge_time;

    always @(posedge clk) begin
        edge_time = $realtime;
        edge_en = en;
        edge_we = we;
        edge_rst_n = rst_n;
        edge_addr = addr;
        edge_din = din;
        edge_plan = plan;
        dout_moved = 1'b0;

        #(controller_check_at);
        check_controller();

        #(check_at - controller_check_at);
        check_cycle();
        cycles++;
    end

    task automatic check_controller();
        logic expected_acc;
        logic expected_rd;
        logic expected_wr;
        expected_acc = edge_rst_n & rst_n & edge_en;
        expected_rd = edge_rst_n & rst_n & edge_en & ~edge_we;
        expected_wr = edge_rst_n & rst_n & edge_en & edge_we;
        checks++;
        if (dut.acc !== expected_acc || dut.rd !== expected_rd || dut.wr !== expected_wr)
            fail(controller, $sformatf("controller acc %b rd %b wr %b, expected %b %b %b",
                           dut.acc, dut.rd, dut.wr, expected_acc, expected_rd, expected_wr));
    endtask

    task automatic check_cycle();
        bit read;
        bit active;
        read = 1'b0;
        active = edge_rst_n === 1'b1;

        // expected effect of the access
        case (edge_plan)
            clean, near_setup, near_hold:
                if (active && edge_en === 1'b1 && edge_we === 1'b1) begin
                    reference[edge_addr] = edge_din;
                    writes++;
                end else if (active && edge_en === 1'b1 && edge_we === 1'b0) begin
                    expected_dout = reference[edge_addr];
                    read = 1'b1;
                end
            data_setup, data_hold, en_setup_write:
                reference[edge_addr] = 'x;
            address_setup_read, address_hold_read, en_hold_read: begin
                expected_dout = 'x;
                read = 1'b1;
            end
            address_setup_write:
                for (int word = 0; word < 16; word++)
                    reference[word] = 'x;
            we_setup: begin
                reference[edge_addr] = 'x;
                expected_dout = 'x;
                read = 1'b1;
            end
            reset_in_write: begin
                reference[edge_addr] = 'x;
                reference[0] = 'x;
            end
            reset_in_read: begin
                expected_dout = 'x;
                read = 1'b1;
            end
            default: ;
        endcase

        // dout
        if (read) begin
            reads++;
            if (^expected_dout === 1'bx)
                unknown_reads++;
        end
        checks++;
        if (dout !== expected_dout) begin
            if (read)
                fail(output_port, $sformatf("read of word %0d gave dout %h, expected %h", edge_addr, dout, expected_dout));
            else
                fail(output_port, $sformatf("dout %h in a cycle without a read, expected %h", dout, expected_dout));
            expected_dout = dout;
        end else if (!read && dout_moved) begin
            fail(output_port, "dout moved in a cycle without a read");
        end
        if (read && dout_moved) begin
            checks++;
            if (dout_last_move - edge_time > access_limit)
                fail(output_port, $sformatf("dout settled %0.3f ns after the edge", dout_last_move - edge_time));
        end

        // every word of the model against the reference
        checks++;
        for (int word = 0; word < 16; word++)
            if (dut.memory[word] !== reference[word]) begin
                fail(memory, $sformatf("word %0d holds %h, expected %h", word, dut.memory[word], reference[word]));
                reference[word] = dut.memory[word];
            end
    endtask

    // one cycle: inputs driven 6 ns ahead of the edge, moves inside or near the window as the case asks
    task automatic step(input logic enable, input logic write, input logic [3:0] word,
                        input logic [15:0] data, input timing_case kind = clean);
        realtime clock_edge;
        real setup;
        real hold;
        setup = dut.t_setup;
        hold = dut.t_hold;

        en = enable;
        we = write;
        addr = word;
        din = data;
        plan = kind;

        // changes before the edge
        case (kind)
            near_setup: begin
                addr = word + 4'd1;
                din = ~data;
                #(lead - setup - margin);
                addr = word;
                din = data;
            end
            data_setup: begin
                din = ~data;
                #(lead - 0.5 * setup);
                din = data;
            end
            address_setup_read, address_setup_write: begin
                addr = word + 4'd1;
                #(lead - 0.5 * setup);
                addr = word;
            end
            we_setup, idle_we_window: begin
                we = ~write;
                #(lead - 0.5 * setup);
                we = write;
            end
            en_setup_write: begin
                en = ~enable;
                #(lead - 0.5 * setup);
                en = enable;
            end
            idle_window: begin
                #(lead - 0.5 * setup);
                addr = ~word;
                din = ~data;
            end
            default: ;
        endcase

        @(posedge clk);
        clock_edge = $realtime;

        // changes after the edge
        case (kind)
            near_hold: begin
                #(hold + margin);
                addr = word + 4'd1;
                din = ~data;
            end
            address_hold_read: begin
                #(0.5 * hold);
                addr = word + 4'd1;
            end
            data_hold: begin
                #(0.5 * hold);
                din = ~data;
            end
            en_hold_read: begin
                #(0.5 * hold);
                en = ~enable;
            end
            idle_window: begin
                #(0.5 * hold);
                addr = word;
                din = data;
            end
            reset_in_write, reset_in_read: begin
                #(reset_cut_at);
                rst_n = 1'b0;
            end
            default: ;
        endcase

        #(clock_edge + period - lead - $realtime);
    endtask

    task automatic write(input logic [3:0] word, input logic [15:0] data);
        step(1'b1, 1'b1, word, data);
    endtask

    task automatic read(input logic [3:0] word);
        step(1'b1, 1'b0, word, random_data());
    endtask

    // en low with we high, address and data moving, sometimes unknown
    task automatic idle();
        case (below(4))
            0: step(1'b0, 1'bx, 'x, 'x);
            default: step(1'b0, 1'b1, below(16), random_data());
        endcase
    endtask

    task automatic random_access();
        case (below(10))
            0, 1, 2, 3: write(below(16), random_data());
            4, 5, 6, 7: read(below(16));
            8: step(1'b0, below(2), below(16), random_data());
            default: idle();
        endcase
    endtask

    task automatic quiet();
        step(1'b0, below(2), below(16), random_data());
    endtask

    // rst_n falls and rises only while en is low, in either clock phase, and accesses are
    // requested while it is low
    task automatic reset(input int length);
        quiet();
        if (below(2))
            rst_n = 1'b0;
        else
            fork
                #(lead / 2) rst_n = 1'b0;
            join_none
        quiet();
        repeat (length)
            random_access();
        quiet();
        rst_n = 1'b1;
    endtask

    // a reset that cuts an access, against the rule, then the word and word 0 read and rewritten
    task automatic reset_case(input timing_case kind, input logic [3:0] word);
        step(1'b1, kind == reset_in_write, word, random_data(), kind);
        quiet();
        rst_n = 1'b1;
        read(word);
        read(4'd0);
        write(word, random_data());
        write(4'd0, random_data());
        read(word);
        read(4'd0);
    endtask

    // a window case, the read of its word, then the word rewritten and read
    task automatic window_case(input timing_case kind, input logic enable, input logic write_enable,
                               input logic [3:0] word);
        logic [15:0] data;
        data = random_data();
        step(enable, write_enable, word, data, kind);
        read(word);
        write(word, ~data);
        read(word);
    endtask

    initial begin
        logic [3:0] word;
        logic [15:0] data;

        void'($value$plusargs("seed=%d", seed));
        first_seed = seed;
        for (int index = 0; index < 16; index++)
            reference[index] = 'x;

        // the bench places its moves from the model's own window
        #(1.5 * period - lead);
        if (!(dut.t_setup > 0.0 && dut.t_setup < 2.0 && dut.t_hold > 0.0 && dut.t_hold < 2.0))
            $fatal(1, "ctrl_bench: setup %f ns and hold %f ns do not fit the cycle", dut.t_setup, dut.t_hold);

        // reset with every input unknown
        repeat (3)
            step('x, 'x, 'x, 'x);
        rst_n = 1'b1;

        // the memory starts unknown
        for (int index = 0; index < 4; index++)
            read(index);

        // every word written, then read
        for (int index = 0; index < 16; index++)
            write(index, random_data());
        for (int index = 0; index < 16; index++)
            read(index);

        // one-cycle en pulses between idle cycles
        repeat (64) begin
            idle();
            if (below(2))
                write(below(16), random_data());
            else
                read(below(16));
        end
        idle();

        // back-to-back accesses to one word
        for (int index = 0; index < 16; index++) begin
            word = below(16);
            write(word, random_data());
            write(word, random_data());
            read(word);
            read(word);
            write(word, random_data());
            read(word);
        end

        // a write, then a read of the same word in the next cycle
        for (int index = 0; index < 16; index++) begin
            write(index, random_data());
            read(index);
        end

        // idle cycles with we high and address and data moving
        repeat (32)
            idle();
        for (int index = 0; index < 16; index++)
            read(index);

        // random traffic, with four resets in the middle
        for (int index = 0; index < random_cycles; index++) begin
            if (index % (random_cycles / 4) == random_cycles / 8)
                reset(1 + below(3));
            random_access();
        end

        // inputs just outside the window
        for (int index = 0; index < 8; index++) begin
            word = below(16);
            step(1'b1, 1'b1, word, random_data(), near_setup);
            step(1'b1, 1'b0, word, random_data(), near_setup);
            step(1'b1, 1'b1, word, random_data(), near_hold);
            step(1'b1, 1'b0, word, random_data(), near_hold);
        end

        // inputs inside the window
        window_case(data_setup, 1'b1, 1'b1, 4'd2);
        window_case(data_hold, 1'b1, 1'b1, 4'd5);
        window_case(address_setup_read, 1'b1, 1'b0, 4'd7);
        window_case(address_hold_read, 1'b1, 1'b0, 4'd9);
        window_case(we_setup, 1'b1, 1'b1, 4'd11);
        window_case(we_setup, 1'b1, 1'b0, 4'd12);
        window_case(idle_window, 1'b0, 1'b1, 4'd14);
        window_case(idle_we_window, 1'b0, 1'b1, 4'd3);
        window_case(en_setup_write, 1'b1, 1'b1, 4'd6);
        window_case(en_hold_read, 1'b1, 1'b0, 4'd8);

        // resets that cut a write and a read
        reset_case(reset_in_write, 4'd10);
        reset_case(reset_in_read, 4'd13);

        // a write whose address moves makes every word unknown until it is written again
        step(1'b1, 1'b1, 4'd0, random_data(), address_setup_write);
        for (int index = 0; index < 16; index++)
            read(index);
        for (int index = 0; index < 16; index++)
            write(index, random_data());
        for (int index = 0; index < 16; index++)
            read(index);
        idle();

        // wait for the last check
        #(lead - (period - check_at) + 0.1);
        $display("seed = %0d", first_seed);
        $display("cycles = %0d", cycles);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("unknown_reads = %0d", unknown_reads);
        $display("checks = %0d", checks);
        $display("controller_failures = %0d", controller_failures);
        $display("dout_failures = %0d", dout_failures);
        $display("memory_failures = %0d", memory_failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
