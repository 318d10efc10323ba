// kabrbl_ctrl testbench

`timescale 1ns / 1ps

module kabrbl_ctrl_tb;

    localparam int LOW_PHASE = 95;
    localparam int HIGH_PHASE = 105;
    localparam int RANDOM_CYCLES = 3000;
    localparam int REPORTED_FAILURES = 20;

    typedef enum logic [1:0] {IDLE, READ, WRITE} operation_t;

    logic        CLK;
    logic        MEN;
    logic        WEN;
    logic [6:0]  ADDR;
    logic [15:0] DIN;
    logic [3:0]  A;
    logic [7:0]  WLEN;
    logic [7:0]  RWLEN;
    logic [7:0]  TSEL;
    logic        WE;
    logic [15:0] D;
    logic        PRE_N;
    logic        SCLK;

    kabrbl_ctrl dut (
        .CLK(CLK), .MEN(MEN), .WEN(WEN), .ADDR(ADDR), .DIN(DIN),
        .A(A), .WLEN(WLEN), .RWLEN(RWLEN), .TSEL(TSEL), .WE(WE), .D(D), .PRE_N(PRE_N), .SCLK(SCLK)
    );

    // Reference command and registers
    logic        command_men;
    logic        command_wen;
    logic [6:0]  command_addr;
    logic        registered;
    logic        data_registered;
    logic        expected_we;
    logic [15:0] expected_d;

    int cycle_count;
    int checks;
    int failures;
    int reads [128];
    int writes [128];
    int idles;
    int seed;

    function automatic string phase_name(input bit high);
        return high ? "high" : "low";
    endfunction

    task automatic check(input string signal, input bit high, input logic [15:0] actual,
                         input logic [15:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORTED_FAILURES)
                $display("bench: FAIL cycle %0d %s phase at %0d ns: %s = %h, expected %h",
                         cycle_count, phase_name(high), $time, signal, actual, expected);
        end
    endtask

    // Compare every output with the reference
    task automatic check_outputs(input bit high);
        logic        read;
        logic        write;
        logic [7:0]  tile;
        read  = high && command_men && !command_wen;
        write = high && command_men && command_wen;
        tile  = 8'b1 << command_addr[6:4];

        check("A", high, 16'(A), 16'(command_addr[3:0]));
        check("WLEN", high, 16'(WLEN), write ? 16'(tile) : 16'h0);
        check("RWLEN", high, 16'(RWLEN), read ? 16'(tile) : 16'h0);
        check("TSEL", high, 16'(TSEL), 16'(tile));
        check("SCLK", high, 16'(SCLK), 16'(read));
        check("PRE_N", high, 16'(PRE_N), 16'(read));
        if (registered) begin
            check("WE", high, 16'(WE), 16'(expected_we));
        end
        if (data_registered)
            check("D", high, D, expected_d);
    endtask

    // Run one clock cycle, from the falling edge, with the command applied at that edge
    task automatic run_cycle(input operation_t operation, input logic [6:0] address,
                             input logic [15:0] data, input logic other_wen, input bit disturb);
        CLK = 1'b0;
        MEN = operation != IDLE;
        WEN = operation == IDLE ? other_wen : operation == WRITE;
        ADDR = address;
        DIN = data;
        command_men = MEN;
        command_wen = WEN;
        command_addr = ADDR;
        cycle_count++;
        case (operation)
            READ: reads[address]++;
            WRITE: writes[address]++;
            default: idles++;
        endcase

        #25 check_outputs(1'b0);
        #45 check_outputs(1'b0);
        #(LOW_PHASE - 70);

        CLK = 1'b1;
        registered = 1'b1;
        expected_we = command_men & command_wen;
        // D takes DIN in every cycle but a read, and holds through a read
        if (!(command_men && !command_wen)) begin
            data_registered = 1'b1;
            expected_d = DIN;
        end
        #20 check_outputs(1'b1);

        // Move every input while CLK is high, which the latches must ignore
        if (disturb) begin
            #20;
            MEN = $random(seed);
            WEN = $random(seed);
            ADDR = $random(seed);
            DIN = $random(seed);
            #40 check_outputs(1'b1);
            #(HIGH_PHASE - 80);
        end else begin
            #60 check_outputs(1'b1);
            #(HIGH_PHASE - 80);
        end
    endtask

    // Park CLK low with MEN low, checking the standby levels
    task automatic standby(input int length);
        CLK = 1'b0;
        MEN = 1'b0;
        command_men = 1'b0;
        command_wen = WEN;
        command_addr = ADDR;
        repeat (length / 50) begin
            #25 check_outputs(1'b0);
            #25;
        end
    endtask

    initial begin
        logic [1:0] choice;
        operation_t operation;
        checks = 0;
        failures = 0;
        cycle_count = 0;
        idles = 0;
        registered = 1'b0;
        data_registered = 1'b0;
        seed = 1;
        for (int row = 0; row < 128; row++) begin
            reads[row] = 0;
            writes[row] = 0;
        end

        // Power up in standby, then one idle cycle
        CLK = 1'b0;
        MEN = 1'b0;
        WEN = 1'b0;
        ADDR = '0;
        DIN = '0;
        command_men = 1'b0;
        command_wen = 1'b0;
        command_addr = '0;
        standby(200);
        run_cycle(IDLE, 7'd0, 16'h0000, 1'b0, 1'b0);

        // Write and read every row, each tile in turn
        for (int row = 0; row < 128; row++)
            run_cycle(WRITE, 7'(row), {row[7:0], ~row[7:0]}, 1'b0, 1'b0);
        for (int row = 0; row < 128; row++)
            run_cycle(READ, 7'(row), 16'hffff, 1'b0, 1'b0);

        // Toggle each data bit alone, both ways
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            run_cycle(WRITE, 7'(bit_index * 9), 16'(1) << bit_index, 1'b0, 1'b0);
            run_cycle(WRITE, 7'(bit_index * 9 + 1), ~(16'(1) << bit_index), 1'b0, 1'b0);
        end

        // Alternate read and write on neighbouring rows and tiles, with idle cycles between
        for (int row = 0; row < 128; row += 15) begin
            run_cycle(READ, 7'(row), 16'h0f0f, 1'b0, 1'b0);
            run_cycle(WRITE, 7'(row + 1), 16'hf0f0, 1'b0, 1'b0);
            run_cycle(IDLE, 7'(row + 16), 16'h5555, 1'b1, 1'b0);
            run_cycle(WRITE, 7'(row), 16'haaaa, 1'b0, 1'b0);
            run_cycle(IDLE, 7'(row), 16'h3333, 1'b0, 1'b0);
            run_cycle(READ, 7'(row + 16), 16'hcccc, 1'b0, 1'b1);
        end

        // Mix reads, writes and idle cycles at random
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            choice = $random(seed);
            if (choice == 2'd0)
                operation = IDLE;
            else if (choice[0])
                operation = READ;
            else
                operation = WRITE;
            run_cycle(operation, $random(seed), $random(seed), $random(seed),
                      ($random(seed) & 3) == 0);
        end

        // Return to standby
        standby(400);

        // Count rows that no read or write reached as failures
        for (int row = 0; row < 128; row++) begin
            if (reads[row] == 0 || writes[row] == 0) begin
                failures++;
                $display("bench: FAIL row %0d had %0d reads and %0d writes", row, reads[row],
                         writes[row]);
            end
        end
        if (idles == 0 || checks == 0) begin
            failures++;
            $display("bench: FAIL %0d idle cycles and %0d checks", idles, checks);
        end

        $display("bench: %0d cycles, %0d idle", cycle_count, idles);
        $display("bench summary: checks %0d, failures %0d", checks, failures);
        $finish;
    end

endmodule
