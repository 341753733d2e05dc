`timescale 1ns / 1ps

// Reset test of the sequencer: unknown inputs under reset, then random known inputs through
// several sequences and a second reset in the middle of one. Every output bit is checked at every
// clock edge and on every change from the first reset on.
module sequencer_reset_tb;
    localparam int SEED = 7;

    logic clk = 1'b0;
    logic rst_n, start, hit;
    logic test_small, test_large, busy, done, pass, miss, false_count;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .hit(hit),
        .test_small(test_small), .test_large(test_large), .busy(busy), .done(done),
        .pass(pass), .miss(miss), .false_count(false_count)
    );

    always #50 clk = ~clk;

    // output checks
    localparam int OUTPUTS = 7;
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    bit checking = 1'b0;
    int checks = 0, sequences = 0;

    assign outputs = {test_small, test_large, busy, done, pass, miss, false_count};

    function automatic string output_name(input int index);
        case (index)
            6: return "test_small";
            5: return "test_large";
            4: return "busy";
            3: return "done";
            2: return "pass";
            1: return "miss";
            default: return "false_count";
        endcase
    endfunction

    task automatic check(input string when_text);
        checks++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("sequencer_reset_tb: FAIL %s is %b at %0.3f us (%s)", output_name(i),
                         outputs[i], $realtime / 1000.0, when_text);
            end
        end
    endtask

    always @(posedge clk) if (checking) #1 check("after a clock edge");
    always @(outputs) if (checking) #0 check("on a change");
    always @(posedge done) if (checking) sequences++;

    // random stimulus
    int seed = SEED;

    task automatic unknown_inputs(input int cycles);
        start = 1'bx;
        hit = 1'bx;
        repeat (cycles) @(negedge clk);
        repeat (cycles) begin
            #($urandom(seed) % 100);
            start = $urandom(seed) % 2;
            hit = $urandom(seed) % 2;
        end
    endtask

    task automatic random_inputs(input realtime length_ns);
        realtime finish_ns = $realtime + length_ns;
        start = 1'b0;
        hit = 1'b0;
        while ($realtime < finish_ns) begin
            #(200 + $urandom(seed) % 5000);
            // a start pulse now and then, hit pulses otherwise
            if ($urandom(seed) % 8 == 0) begin
                start = 1'b1;
                #(100 + $urandom(seed) % 300) start = 1'b0;
            end else begin
                hit = 1'b1;
                #(50 + $urandom(seed) % 800) hit = 1'b0;
            end
        end
    endtask

    initial begin
        rst_n = 1'bx;
        start = 1'bx;
        hit = 1'bx;

        // first reset, asserted between clock edges
        #237 rst_n = 1'b0;
        #1 checking = 1'b1;
        unknown_inputs(20);
        #($urandom(seed) % 100) rst_n = 1'b1;
        random_inputs(250000.0);

        // second reset in the middle of a sequence
        for (int cycle = 0; cycle < 3000 && busy !== 1'b1; cycle++) @(negedge clk);
        #(30000 + $urandom(seed) % 20000) rst_n = 1'b0;
        unknown_inputs(10);
        #($urandom(seed) % 100) rst_n = 1'b1;
        random_inputs(150000.0);

        $display("sequencer_reset_tb sequences = %0d", sequences);
        $display("sequencer_reset_tb checks = %0d", checks);
        $display("sequencer_reset_tb unknown_outputs = %0d", $countones(unknown));
        $display("sequencer_reset_tb finished");
        $finish;
    end
endmodule
