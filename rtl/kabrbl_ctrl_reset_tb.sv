// kabrbl_ctrl power-up test

`timescale 1ns / 1ps

module kabrbl_ctrl_reset_tb;

    localparam int LOW_PHASE = 95;
    localparam int HIGH_PHASE = 105;
    localparam int OUTPUT_BITS = 47;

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

    logic [OUTPUT_BITS-1:0] unknown;
    int samples;

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {A, WLEN, RWLEN, TSEL, WE, D, PRE_N, SCLK};
    endfunction

    function automatic int count_unknown(input logic [OUTPUT_BITS-1:0] value);
        int count;
        count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if ($isunknown(value[index]))
                count++;
        return count;
    endfunction

    // Record every output bit that is X or Z now
    task automatic sample(input string where);
        logic [OUTPUT_BITS-1:0] value;
        value = outputs();
        samples++;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if ($isunknown(value[index]))
                unknown[index] = 1'b1;
        if ($isunknown(value))
            $display("reset: %0d output bits unknown %s: A=%b WLEN=%b RWLEN=%b TSEL=%b WE=%b D=%b PRE_N=%b SCLK=%b",
                     count_unknown(value), where, A, WLEN, RWLEN, TSEL, WE, D, PRE_N, SCLK);
    endtask

    // Run one cycle from the falling edge, sampling twice in each phase
    task automatic run_cycle(input logic men, input logic wen, input logic [6:0] address,
                             input logic [15:0] data, input string name);
        CLK = 1'b0;
        MEN = men;
        WEN = wen;
        ADDR = address;
        DIN = data;
        #25 sample({"in the low phase of ", name});
        #45 sample({"late in the low phase of ", name});
        #(LOW_PHASE - 70);
        CLK = 1'b1;
        #20 sample({"in the high phase of ", name});
        #60 sample({"late in the high phase of ", name});
        #(HIGH_PHASE - 80);
    endtask

    initial begin
        unknown = '0;
        samples = 0;

        // Hold CLK and MEN low, every other input at a known level, for one low phase
        CLK = 1'b0;
        MEN = 1'b0;
        WEN = 1'b0;
        ADDR = '0;
        DIN = '0;
        #(LOW_PHASE - 45);
        $display("reset: %0d output bits unknown before the first rising edge",
                 count_unknown(outputs()));
        #45;

        // Give one idle cycle: CLK high for the high phase, then low, with MEN low
        CLK = 1'b1;
        #HIGH_PHASE;
        CLK = 1'b0;

        // Every output must now be known, and stay known through the next cycles
        run_cycle(1'b0, 1'b1, 7'h55, 16'h1234, "an idle cycle");
        run_cycle(1'b1, 1'b1, 7'h2a, 16'hbeef, "a write");
        run_cycle(1'b1, 1'b0, 7'h2a, 16'h0000, "a read");
        run_cycle(1'b0, 1'b0, 7'h00, 16'hffff, "an idle cycle");

        // Return to standby
        CLK = 1'b0;
        MEN = 1'b0;
        #50 sample("in standby");

        $display("reset summary: samples %0d, unknown %0d", samples, count_unknown(unknown));
        $finish;
    end

endmodule
