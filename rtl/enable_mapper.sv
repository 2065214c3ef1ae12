// Amplitude code to the unit-cell enables and section offs of the PA's four sections.

module enable_mapper (
    input  logic        CLK,
    input  logic        RST_N,  // asynchronous, loads code 0
    input  logic [4:0]  CODE,   // takes effect on the second CLK rising edge
    output logic [27:0] EN,     // cell k = 1..7 of section s is EN[7*s + k - 1]
    output logic [3:0]  OFF     // section off; its cell 0 follows it
);

    localparam logic [3:0] OFF_CODE0 = 4'b0111;  // code 0: S0, S1, S2 off

    logic [4:0]  code_q;
    logic [1:0]  scaled;  // s_scaled = 3 - CODE/8, the section being scaled
    logic [2:0]  top;     // CODE%8: the highest active cell of the scaled section
    logic [27:0] en_d;
    logic [3:0]  off_d;

    // code register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) code_q <= 5'd0;
        else        code_q <= CODE;
    end

    // decoder: sections below the scaled one off, those above it full, cells 0..CODE%8 of it on
    assign scaled = 2'd3 - code_q[4:3];
    assign top    = code_q[2:0];

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            off_d[s] = (s < int'(scaled));
            for (int k = 1; k < 8; k++) begin
                if (s > int'(scaled))       en_d[7*s + k - 1] = 1'b1;
                else if (s == int'(scaled)) en_d[7*s + k - 1] = (k <= int'(top));
                else                        en_d[7*s + k - 1] = 1'b0;
            end
        end
    end

    // output register, reset to code 0's outputs
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            EN  <= 28'd0;
            OFF <= OFF_CODE0;
        end else begin
            EN  <= en_d;
            OFF <= off_d;
        end
    end

endmodule
