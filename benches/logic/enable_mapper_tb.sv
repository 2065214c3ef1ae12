// Self-checking testbench of the enable mapper against its reference model, at 200 MHz.

`timescale 1ns / 1ps

module enable_mapper_tb;

    localparam realtime HALF_PERIOD = 2.5;  // CLK at 200 MHz
    localparam realtime SETTLE = 0.5;
    localparam realtime SAMPLE = 0.25;      // from 0.125 ns on, never on an edge
    localparam int SHOWN = 20;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic [4:0]  CODE = 5'd0;
    logic [27:0] EN;
    logic [3:0]  OFF;

    logic [31:0] expected;
    bit          armed = 0;
    int          failures = 0;
    int          samples = 0;
    realtime     en_changed = 0;
    realtime     off_changed = 0;

    enable_mapper dut (.CLK(CLK), .RST_N(RST_N), .CODE(CODE), .EN(EN), .OFF(OFF));

    always #HALF_PERIOD CLK = ~CLK;

    // These wait on the event because Verilator schedules `always @(EN)` as combinational logic and
    // never runs it on a change.
    initial forever @(EN) en_changed = $realtime;
    initial forever @(OFF) off_changed = $realtime;

    function automatic void fail(input string what);
        if (failures < SHOWN) $display("FAIL at %0.3f ns: %s (OFF=%b EN=%b)", $realtime, what, OFF, EN);
        failures++;
    endfunction

    // DR-2 AT EVERY SAMPLED INSTANT
    // Cell 0 follows OFF, so a running section always drives a cell; what can break it is an output
    // state that is unknown or not a code's, which this sampler looks for between edges too.
    initial begin
        #(SAMPLE / 2);
        forever begin
            if (armed) begin
                samples++;
                if (!mapper_ref::consistent(OFF, EN)) fail("OFF and EN inconsistent");
                if ({OFF, EN} !== expected) fail($sformatf("outputs differ from the model's %h", expected));
            end
            #SAMPLE;
        end
    end

    // ONE CODE CHANGE, TWO EDGES
    task automatic step(input int code);
        logic [31:0] old_outputs, new_outputs;
        realtime edge_at;
        old_outputs = expected;
        new_outputs = mapper_ref::outputs(code);

        @(negedge CLK) CODE = code[4:0];

        @(posedge CLK);
        #SETTLE;
        if ({OFF, EN} !== old_outputs)
            fail($sformatf("code %0d changed the outputs on its first edge", code));

        @(posedge CLK);
        edge_at = $realtime;
        expected = new_outputs;
        #SETTLE;
        if ({OFF, EN} !== new_outputs) fail($sformatf("code %0d not out after its second edge", code));
        if (old_outputs[27:0] != new_outputs[27:0] && en_changed != edge_at)
            fail($sformatf("code %0d: EN changed off its edge", code));
        if (old_outputs[31:28] != new_outputs[31:28] && off_changed != edge_at)
            fail($sformatf("code %0d: OFF changed off its edge", code));
    endtask

    initial begin
        // RESET
        #1 RST_N = 1'b0;
        #0.5 RST_N = 1'b1;
        expected = mapper_ref::outputs(0);
        armed = 1;

        // EVERY PAIR, A THEN B
        for (int a = 0; a < 32; a++)
            for (int b = 0; b < 32; b++) begin
                step(a);
                step(b);
            end

        $display("pairs = %0d", 32 * 32);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
