// kabrbl control logic

module kabrbl_ctrl (
    input  logic        CLK,
    input  logic        MEN,
    input  logic        WEN,
    input  logic [6:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [3:0]  A,
    output logic [7:0]  WLEN,
    output logic [7:0]  RWLEN,
    output logic [7:0]  TSEL,
    output logic        WE,
    output logic [15:0] D,
    output logic        PRE_N,
    output logic        SCLK
);

    logic       men_latched;
    logic       wen_latched;
    logic [6:0] addr_latched;
    logic [7:0] tile_select;
    logic       clk_buffered;
    logic       read_armed;
    logic       write_armed;
    logic [7:0] read_select;
    logic [7:0] write_select;
    logic [7:0] rwlen_n;
    logic [7:0] wlen_n;
    logic       sclk_n;
    logic       precharge_mid;
    logic       data_load;
    logic       data_clock_n;
    logic       data_clock;

    // Buffer CLK for the latches and the WE register, so the enable gates alone load the pin
    (* keep *) sg13g2_buf_4 clock_buffer (.A(CLK), .X(clk_buffered));

    // Latch the command while CLK is low
    always_latch begin
        if (!clk_buffered) begin
            men_latched  = MEN;
            wen_latched  = WEN;
            addr_latched = ADDR;
        end
    end

    // Register the write enable on every rising edge
    always_ff @(posedge clk_buffered) begin
        WE <= MEN & WEN;
    end

    // Register data on the rising edge of every cycle but a read, so that in a read D, the
    // column drivers and the bit lines hold still, even while WE of a write before still falls
    always_ff @(posedge data_clock) begin
        D <= DIN;
    end

    // Decode the tile
    always_comb begin
        tile_select = '0;
        tile_select[addr_latched[6:4]] = 1'b1;
    end

    // Pass the row address, and select the one slice that decodes it
    assign A = addr_latched[3:0];
    assign TSEL = tile_select;

    // Arm the cycle while CLK is low, from the latched command
    assign read_armed   = men_latched & ~wen_latched;
    assign write_armed  = men_latched & wen_latched;
    assign read_select  = {8{read_armed}} & tile_select;
    assign write_select = {8{write_armed}} & tile_select;

    // Gate every enable with CLK in one NAND2 and one inverter
    // A kit gate takes 10 to 35 ns at 0.55 V and 0 C, so only these two stages lie
    // between the CLK pin and WLEN, RWLEN and SCLK. The address has settled through the
    // open latch while CLK was low, so the rising edge enables the new row alone.
    for (genvar tile = 0; tile < 8; tile++) begin : gate
        (* keep *) sg13g2_nand2_2 read_gate (.A(CLK), .B(read_select[tile]), .Y(rwlen_n[tile]));
        (* keep *) sg13g2_inv_4 read_driver (.A(rwlen_n[tile]), .Y(RWLEN[tile]));
        (* keep *) sg13g2_nand2_2 write_gate (.A(CLK), .B(write_select[tile]), .Y(wlen_n[tile]));
        (* keep *) sg13g2_inv_4 write_driver (.A(wlen_n[tile]), .Y(WLEN[tile]));
    end

    // Clock the data registers from the CLK pin through a NAND2 and an inverter, as the
    // enables are, so that their edge comes no later than that of clk_buffered would
    assign data_load = ~read_armed;
    (* keep *) sg13g2_nand2_2 data_gate (.A(CLK), .B(data_load), .Y(data_clock_n));
    (* keep *) sg13g2_inv_4 data_driver (.A(data_clock_n), .Y(data_clock));

    // Drive the sense clock, and end the precharge only while a read evaluates
    (* keep *) sg13g2_nand2_2 sclk_gate (.A(CLK), .B(read_armed), .Y(sclk_n));
    (* keep *) sg13g2_inv_4 sclk_driver (.A(sclk_n), .Y(SCLK));
    (* keep *) sg13g2_buf_1 precharge_delay (.A(SCLK), .X(precharge_mid));
    (* keep *) sg13g2_buf_4 precharge_driver (.A(precharge_mid), .X(PRE_N));

endmodule
