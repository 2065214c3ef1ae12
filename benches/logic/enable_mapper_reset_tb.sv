// Reset test of the enable mapper: outputs known and at code 0 after an asynchronous reset.

`timescale 1ns / 1ps

module enable_mapper_reset_tb;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic [4:0]  CODE = 5'bx;
    logic [27:0] EN;
    logic [3:0]  OFF;

    int unknown_after_reset = 0;
    int failures = 0;

    enable_mapper dut (.CLK(CLK), .RST_N(RST_N), .CODE(CODE), .EN(EN), .OFF(OFF));

    function automatic void check_reset(input string what);
        foreach (OFF[i]) if ($isunknown(OFF[i])) unknown_after_reset++;
        foreach (EN[i]) if ($isunknown(EN[i])) unknown_after_reset++;
        if ({OFF, EN} !== mapper_ref::outputs(0)) begin
            failures++;
            $display("FAIL %s: OFF=%b EN=%b", what, OFF, EN);
        end
    endfunction

    task automatic clock(input int edges);
        repeat (edges) begin
            #2.5 CLK = 1'b1;
            #2.5 CLK = 1'b0;
        end
    endtask

    initial begin
        // POWER-UP, NO CLOCK, CODE UNKNOWN
        #5 RST_N = 1'b0;
        #1 check_reset("power-up reset");
        #1 RST_N = 1'b1;
        #1 check_reset("power-up reset released");

        // FROM A NON-ZERO CODE
        CODE = 5'd21;
        clock(2);
        if ({OFF, EN} !== mapper_ref::outputs(21)) begin
            failures++;
            $display("FAIL code 21 not loaded: OFF=%b EN=%b", OFF, EN);
        end
        #1 RST_N = 1'b0;
        #1 check_reset("reset at code 21");

        // HELD IN RESET WHILE CLOCKED
        CODE = 5'd31;
        clock(3);
        check_reset("reset held over three edges at code 31");
        #1 RST_N = 1'b1;
        #1 check_reset("reset released, no edge yet");

        $display("unknown_after_reset = %0d", unknown_after_reset);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
