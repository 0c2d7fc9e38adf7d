// Shift register whose second half is clocked through a planted chain of kit buffers.
module skew_shift #(
    parameter LANES = 8,
    parameter DEPTH = 4         // stages in each half
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire             cfg_load,
    input  wire [1:0]       cfg_code,
    input  wire [LANES-1:0] din,
    output wire [LANES-1:0] dout
);

    // PLANTED CLOCK SKEW
    wire [4:0] clk_chain;
    assign clk_chain[0] = clk;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : planted
            (* keep *) sg13g2_buf_1 skew_buf (.A(clk_chain[i]), .X(clk_chain[i+1]));
        end
    endgenerate

    wire clk_late = clk_chain[4];

    // CONFIGURATION REGISTER
    // Loaded on the first cfg_load after reset and then held, so the select code of
    // ratrim_pdly2_1 never changes while data moves.
    reg [1:0] cfg;
    reg       cfg_done;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cfg      <= 2'b00;
            cfg_done <= 1'b0;
        end else if (cfg_load && !cfg_done) begin
            cfg      <= cfg_code;
            cfg_done <= 1'b1;
        end
    end

    // EARLY HALF
    reg  [LANES-1:0] early [0:DEPTH-1];
    wire [LANES-1:0] early_next;

    // Stage 1 of lanes 0 to 2 passes through the instantiated delay cells.
    (* keep *) ratrim_hold_1   keep_hold  (.A(early[0][0]), .X(early_next[0]));
    (* keep *) ratrim_dly_s4_1 keep_dly   (.A(early[0][1]), .X(early_next[1]));
    (* keep *) ratrim_pdly2_1  keep_pdly  (.A(early[0][2]), .S0(cfg[0]), .S1(cfg[1]), .X(early_next[2]));
    assign early_next[LANES-1:3] = early[0][LANES-1:3];

    integer s;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (s = 0; s < DEPTH; s = s + 1)
                early[s] <= {LANES{1'b0}};
        end else begin
            early[0] <= din;
            early[1] <= early_next;
            for (s = 2; s < DEPTH; s = s + 1)
                early[s] <= early[s-1];
        end
    end

    // LATE HALF
    reg [LANES-1:0] late [0:DEPTH-1];

    always @(posedge clk_late or negedge rst_n) begin
        if (!rst_n) begin
            for (s = 0; s < DEPTH; s = s + 1)
                late[s] <= {LANES{1'b0}};
        end else begin
            late[0] <= early[DEPTH-1];
            for (s = 1; s < DEPTH; s = s + 1)
                late[s] <= late[s-1];
        end
    end

    assign dout = late[DEPTH-1];

endmodule
