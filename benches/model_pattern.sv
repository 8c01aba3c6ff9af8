`timescale 1ns / 1ps

module model_pattern #(
    parameter int WORDS = 16,
    localparam int ADDR_BITS = $clog2(WORDS)
);

    localparam real PERIOD = 10.0;
    localparam real FIRST_EDGE = 5.0;
    localparam real INPUT_CHANGE = 6.0;
    localparam real SAMPLE = 9.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        we = 1'b0;
    logic [ADDR_BITS-1:0] addr = '0;
    logic [15:0] din = '0;
    wire  [15:0] dout;

    bacsen_model #(
        .WORDS(WORDS)
    ) macro (
        .clk(clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .din(din), .dout(dout)
    );

    // cycle list: op row data, one cycle a line
    string       ops [$];
    int          rows [$];
    int          words [$];
    logic [15:0] start [WORDS];
    logic [15:0] expected [WORDS];

    task automatic load_cycles();
        string path;
        string op;
        int row;
        int data;
        int file;
        int count;
        if (!$value$plusargs("cycles=%s", path))
            $fatal(1, "model_pattern: no +cycles file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_pattern: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d\n", op, row, data);
            if (count == -1)
                break;
            if (count != 3 || !(op == "reset" || op == "write" || op == "read" || op == "idle"))
                $fatal(1, "model_pattern: unreadable cycle in %s", path);
            ops.push_back(op);
            rows.push_back(row);
            words.push_back(data);
        end
        $fclose(file);
        if (ops.size() < 2)
            $fatal(1, "model_pattern: %s holds no cycles", path);
        if (!$value$plusargs("start=%s", path))
            $fatal(1, "model_pattern: no +start file");
        for (int word = 0; word < WORDS; word++)
            start[word] = 'x;
        $readmemh(path, start);
        for (int word = 0; word < WORDS; word++)
            if (^start[word] === 1'bx)
                $fatal(1, "model_pattern: %s lacks word %0d", path, word);
    endtask

    // clock
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // last change of each dout bit
    realtime     changed [16];
    logic [15:0] last_dout = 'x;

    always @(dout)
        for (int b = 0; b < 16; b++)
            if (dout[b] !== last_dout[b]) begin
                changed[b] = $realtime;
                last_dout[b] = dout[b];
            end

    int    reads = 0;
    int    read_errors = 0;
    real   access = 0.0;
    event  loaded;

    // inputs change 6 ns before their edge, while clk is low
    initial begin
        load_cycles();

        // cells start at the complement of their first write
        #0.001;
        for (int word = 0; word < WORDS; word++) begin
            macro.memory[word] = start[word];
            expected[word] = start[word];
        end
        -> loaded;
        #(FIRST_EDGE + 2.0 - $realtime);
        rst_n = 1'b1;

        for (int k = 1; k < ops.size(); k++) begin
            #(FIRST_EDGE + PERIOD * k - INPUT_CHANGE - $realtime);
            en = (ops[k] == "write" || ops[k] == "read");
            we = (ops[k] == "write" || ops[k] == "idle");
            addr = rows[k];
            din = words[k];
        end
    end

    // dout at each edge, then 9.5 ns after it
    initial begin
        realtime edge_time;
        logic [15:0] previous;
        @(loaded);
        for (int k = 1; k < ops.size(); k++) begin
            edge_time = FIRST_EDGE + PERIOD * k;
            #(edge_time - $realtime);
            previous = dout;
            #(SAMPLE);
            if (ops[k] == "write")
                expected[rows[k]] = words[k];
            if (ops[k] == "read") begin
                reads++;
                if (dout !== expected[rows[k]])
                    read_errors++;
                for (int b = 0; b < 16; b++)
                    if (expected[rows[k]][b] !== previous[b] && changed[b] - edge_time > access)
                        access = changed[b] - edge_time;
            end else if (dout !== previous) begin
                read_errors++;
            end
        end

        $display("reads = %0d", reads);
        $display("read_errors = %0d", read_errors);
        $display("read_access_ns = %.4f", access);
        $finish;
    end

endmodule
