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
    output logic        WE,
    output logic [15:0] D,
    output logic        PRE_N,
    output logic        SCLK
);

    logic       men_latched;
    logic       wen_latched;
    logic [6:0] addr_latched;
    logic [7:0] tile_select;
    logic       read_cycle;
    logic       write_cycle;
    logic       sclk_logic;
    logic       precharge_mid;

    // Latch the command while CLK is low
    always_latch begin
        if (!CLK) begin
            men_latched  = MEN;
            wen_latched  = WEN;
            addr_latched = ADDR;
        end
    end

    // Register data and write enable on the rising edge
    always_ff @(posedge CLK) begin
        D  <= DIN;
        WE <= MEN & WEN;
    end

    // Decode the tile
    always_comb begin
        tile_select = '0;
        tile_select[addr_latched[6:4]] = 1'b1;
    end

    assign A = addr_latched[3:0];

    // Gate every row enable with CLK, so the old row sees no pulse at the rising edge
    assign write_cycle = CLK & men_latched & wen_latched;
    assign read_cycle  = CLK & men_latched & ~wen_latched;
    assign WLEN        = {8{write_cycle}} & tile_select;
    assign RWLEN       = {8{read_cycle}} & tile_select;

    // Drive the sense clock, and end the precharge only while a read evaluates
    assign sclk_logic = read_cycle;
    (* keep *) sg13g2_buf_4 sclk_driver (.A(sclk_logic), .X(SCLK));
    (* keep *) sg13g2_buf_1 precharge_delay (.A(SCLK), .X(precharge_mid));
    (* keep *) sg13g2_buf_4 precharge_driver (.A(precharge_mid), .X(PRE_N));

endmodule
