`timescale 1ns / 1ps

// Self-checking bench of the sequencer around the channel model: directed channels first, then
// background 2 fC events at several rates, where every sequence's outcome is predicted from the
// event times.

// A channel that counts twice: each hit is followed by a second pulse.
module double_hit (
    input  logic hit_in,
    output logic hit_out
);
    logic echo = 1'b0;

    always @(negedge hit_in) begin
        #300 echo = 1'b1;
        #200 echo = 1'b0;
    end

    assign hit_out = hit_in | echo;
endmodule


// A channel whose hits come 3 us late, after the response window.
module late_hit (
    input  logic hit_in,
    output logic hit_out
);
    initial hit_out = 1'b0;

    always @(hit_in) hit_out <= #3000 hit_in;
endmodule


// A channel with 2.5 us hit pulses, longer than the response window: a sequencer must count the
// rising edge.
module long_hit (
    input  logic hit_in,
    output logic hit_out
);
    initial hit_out = 1'b0;

    always @(posedge hit_in) begin
        hit_out = 1'b1;
        #2500 hit_out = 1'b0;
    end
endmodule


// One sequencer and its channel, with the sequence driver, the timeline checks and the predictor.
module bench_unit #(
    parameter string NAME = "unit",
    parameter bit RAISED_THRESHOLD = 1'b0,
    parameter bit DOUBLE_HIT = 1'b0,
    parameter bit LATE_HIT = 1'b0,
    parameter bit LONG_HIT = 1'b0
) (
    input logic clk,
    input logic rst_n
);
    // sequence timeline, in ns from the clock edge that takes start
    localparam realtime PERIOD_NS = 100.0;
    localparam realtime SMALL_RISE_NS = 20000.0;
    localparam realtime SMALL_FALL_NS = SMALL_RISE_NS + 10000.0;
    localparam realtime LARGE_RISE_NS = SMALL_FALL_NS + 30000.0;
    localparam realtime LARGE_FALL_NS = LARGE_RISE_NS + 10000.0;
    localparam realtime END_NS = LARGE_FALL_NS + 30000.0;
    localparam realtime DONE_NS = END_NS + PERIOD_NS;
    localparam realtime TIMEOUT_NS = DONE_NS + 10000.0;

    // outcome codes of the predictor
    localparam int CLEAR = 0, SET = 1, EITHER = 2;

    logic start = 1'b0;
    logic test_small, test_large, busy, done, pass, miss, false_count;
    logic channel_hit, hit;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .hit(hit),
        .test_small(test_small), .test_large(test_large), .busy(busy), .done(done),
        .pass(pass), .miss(miss), .false_count(false_count)
    );

    // The raised threshold lies between the model's shaper peaks for the small and the large step
    // (about 130 mV and 530 mV at tt), so only the small step is lost.
    if (RAISED_THRESHOLD) begin : channel
        channel_model #(.threshold_mv(200.0)) model (
            .test_small(test_small), .test_large(test_large), .hit(channel_hit));
    end else begin : channel
        channel_model model (.test_small(test_small), .test_large(test_large), .hit(channel_hit));
    end

    if (DOUBLE_HIT) begin : wrapper
        double_hit echo (.hit_in(channel_hit), .hit_out(hit));
    end else if (LATE_HIT) begin : wrapper
        late_hit delay (.hit_in(channel_hit), .hit_out(hit));
    end else if (LONG_HIT) begin : wrapper
        long_hit stretch (.hit_in(channel_hit), .hit_out(hit));
    end else begin : wrapper
        assign hit = channel_hit;
    end

    int failures = 0;
    string name = NAME;

    task automatic fail(input string text);
        failures++;
        $display("sequencer_tb: FAIL %s at %0.1f us: %s", name, $realtime / 1000.0, text);
    endtask

    // detector events, kept for the predictor
    realtime events[$];
    int event_count = 0;

    task automatic detector_event(input real charge_fc);
        events.push_back($realtime);
        event_count++;
        channel.model.detector_event(charge_fc);
    endtask

    task automatic background(input real rate_kevents, input int seed_value);
        int seed = seed_value;
        int mean_ns = $rtoi(1.0e6 / rate_kevents);
        forever begin
            #($dist_exponential(seed, mean_ns));
            detector_event(2.0);
        end
    endtask

    // test line and done edges of the running sequence
    realtime small_rises[$], small_falls[$], large_rises[$], large_falls[$], done_rises[$];

    always @(posedge test_small) small_rises.push_back($realtime);
    always @(negedge test_small) small_falls.push_back($realtime);
    always @(posedge test_large) large_rises.push_back($realtime);
    always @(negedge test_large) large_falls.push_back($realtime);
    always @(posedge done) done_rises.push_back($realtime);

    task automatic check_edges(input string label, input int count, input realtime first,
                               input realtime expected);
        if (count != 1)
            fail($sformatf("%0d %s edges in the sequence, expected 1", count, label));
        else if (first - expected > 0.01 || expected - first > 0.01)
            fail($sformatf("%s at %0.3f us from start, expected %0.3f us", label, first / 1000.0,
                           expected / 1000.0));
    endtask

    // One sequence: start for one clock, then wait for done and check the timeline.
    task automatic run_sequence(output logic [2:0] flags, output realtime begin_ns);
        bit finished = 1'b0;

        @(negedge clk) start = 1'b1;
        @(posedge clk) begin_ns = $realtime;
        small_rises.delete();
        small_falls.delete();
        large_rises.delete();
        large_falls.delete();
        done_rises.delete();
        @(negedge clk) start = 1'b0;
        if (busy !== 1'b1) fail("busy not asserted after start");
        if (done !== 1'b0) fail("done still asserted after start");

        for (int cycle = 0; cycle < TIMEOUT_NS / PERIOD_NS && !finished; cycle++) begin
            @(negedge clk);
            finished = (done === 1'b1);
        end
        flags = {pass, miss, false_count};
        if (!finished) begin
            fail("no done");
            return;
        end
        if (busy !== 1'b0) fail("busy still asserted with done");

        check_edges("test_small rising", small_rises.size(), small_rises[0] - begin_ns, SMALL_RISE_NS);
        check_edges("test_small falling", small_falls.size(), small_falls[0] - begin_ns, SMALL_FALL_NS);
        check_edges("test_large rising", large_rises.size(), large_rises[0] - begin_ns, LARGE_RISE_NS);
        check_edges("test_large falling", large_falls.size(), large_falls[0] - begin_ns, LARGE_FALL_NS);
        check_edges("done rising", done_rises.size(), done_rises[0] - begin_ns, DONE_NS);
    endtask

    task automatic check_flags(input logic [2:0] flags, input int expected_miss,
                               input int expected_false, input string label);
        logic flag_pass, flag_miss, flag_false;
        {flag_pass, flag_miss, flag_false} = flags;
        if ($isunknown(flags))
            fail($sformatf("%s: unknown flags pass=%b miss=%b false_count=%b", label, flag_pass,
                           flag_miss, flag_false));
        else begin
            if (expected_miss != EITHER && flag_miss != expected_miss)
                fail($sformatf("%s: miss=%b, expected %0d", label, flag_miss, expected_miss));
            if (expected_false != EITHER && flag_false != expected_false)
                fail($sformatf("%s: false_count=%b, expected %0d", label, flag_false, expected_false));
            if (flag_pass != !(flag_miss || flag_false))
                fail($sformatf("%s: pass=%b with miss=%b false_count=%b", label, flag_pass,
                               flag_miss, flag_false));
        end
    endtask

    task automatic show(input logic [2:0] flags, input string label);
        $display("case %s: pass=%b miss=%b false_count=%b", label, flags[2], flags[1], flags[0]);
    endtask

    // Predictor for 2 fC events around a sequence. Every hit outside the response windows is a
    // false count, so an event anywhere in the sequence sets false_count. Near the window edges and
    // the test steps an event may be merged with the test pulse, lost in its undershoot, or caught
    // by the synchroniser a cycle early or late, so there we accept either outcome. An event that
    // follows such an event within a pulse and its undershoot is treated the same way. miss can
    // only be set by an event that rides on or shortly precedes a test step.
    localparam realtime CHAIN_NS = 1500.0;
    localparam realtime MASK_BEFORE_NS = 8000.0;
    localparam realtime MASK_AFTER_NS = 2000.0;

    function automatic bit inside_ns(input realtime time_ns, input realtime low, input realtime high);
        return time_ns >= low && time_ns <= high;
    endfunction

    task automatic predict(input realtime begin_ns, output int expected_miss,
                           output int expected_false);
        realtime last_unsure_ns = -1.0e12;
        bit any_sure = 1'b0, any_unsure = 1'b0, any_mask = 1'b0;
        realtime offset;

        foreach (events[i]) begin
            offset = events[i] - begin_ns;
            if (inside_ns(offset, SMALL_RISE_NS - MASK_BEFORE_NS, SMALL_RISE_NS + MASK_AFTER_NS)
                || inside_ns(offset, LARGE_RISE_NS - MASK_BEFORE_NS, LARGE_RISE_NS + MASK_AFTER_NS))
                any_mask = 1'b1;
            if (offset < -1000.0 || offset > END_NS + 500.0) continue;
            if (inside_ns(offset, -1000.0, 500.0)
                || inside_ns(offset, SMALL_RISE_NS - 500.0, SMALL_RISE_NS + 2500.0)
                || inside_ns(offset, LARGE_RISE_NS - 500.0, LARGE_RISE_NS + 3500.0)
                || inside_ns(offset, END_NS - 500.0, END_NS + 500.0)
                || offset - last_unsure_ns < CHAIN_NS) begin
                any_unsure = 1'b1;
                last_unsure_ns = offset;
            end else
                any_sure = 1'b1;
        end

        expected_false = any_sure ? SET : (any_unsure ? EITHER : CLEAR);
        expected_miss = any_mask ? EITHER : CLEAR;
    endtask

    // drop events that can no longer reach a sequence
    task automatic forget_before(input realtime time_ns);
        while (events.size() > 0 && events[0] < time_ns) void'(events.pop_front());
    endtask
endmodule


// Background events at one rate: every sequence is predicted, and the pass count is reported.
module poisson_run #(
    parameter string NAME = "poisson",
    parameter real RATE_KEVENTS = 1.0,
    parameter int SEED = 1,
    parameter int SEQUENCES = 300
) (
    input  logic clk,
    input  logic rst_n,
    output bit   finished
);
    localparam int CLEAR = 0, SET = 1, EITHER = 2;

    bench_unit unit (.clk(clk), .rst_n(rst_n));

    int passes = 0, unsure = 0, disagreements = 0;

    initial begin
        logic [2:0] flags;
        realtime begin_ns;
        int expected_miss, expected_false, failures_before, seed;
        realtime start_ns;

        finished = 1'b0;
        unit.name = NAME;
        seed = SEED + 1000;
        wait (rst_n === 1'b1);
        repeat (4) @(posedge clk);
        start_ns = $realtime;
        fork
            unit.background(RATE_KEVENTS, SEED);
        join_none

        for (int n = 0; n < SEQUENCES; n++) begin
            // a random gap, so that sequences do not lock to the event stream
            #(2000 + $urandom(seed) % 8000);
            unit.run_sequence(flags, begin_ns);
            #(2000);

            unit.predict(begin_ns, expected_miss, expected_false);
            failures_before = unit.failures;
            unit.check_flags(flags, expected_miss, expected_false, $sformatf("sequence %0d", n));
            if (unit.failures != failures_before) disagreements++;
            if (expected_miss == EITHER || expected_false == EITHER) unsure++;
            if (flags[2] === 1'b1) passes++;
            unit.forget_before($realtime - 20000.0);
        end

        $display({"poisson rate_kevents=%0.1f events=%0d elapsed_us=%0.1f sequences=%0d passes=%0d ",
                  "unsure=%0d window_us=%0.1f disagreements=%0d"}, RATE_KEVENTS, unit.event_count,
                 ($realtime - start_ns) / 1000.0, SEQUENCES, passes, unsure, unit.END_NS / 1000.0,
                 disagreements);
        finished = 1'b1;
    end
endmodule


module sequencer_tb;
    localparam int CLEAR = 0, SET = 1, EITHER = 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always #50 clk = ~clk;

    initial begin
        #1030 rst_n = 1'b1;
    end

    // directed channels
    bench_unit #(.NAME("good")) good (.clk(clk), .rst_n(rst_n));
    bench_unit #(.NAME("small step missed"), .RAISED_THRESHOLD(1'b1)) missed (.clk(clk), .rst_n(rst_n));
    bench_unit #(.NAME("double count"), .DOUBLE_HIT(1'b1)) double_count (.clk(clk), .rst_n(rst_n));
    bench_unit #(.NAME("idle event")) idle_event (.clk(clk), .rst_n(rst_n));
    bench_unit #(.NAME("late hits"), .LATE_HIT(1'b1)) late (.clk(clk), .rst_n(rst_n));
    bench_unit #(.NAME("long pulses"), .LONG_HIT(1'b1)) long_pulses (.clk(clk), .rst_n(rst_n));

    bit directed_finished = 1'b0;

    initial begin
        wait (rst_n === 1'b1);
        repeat (4) @(posedge clk);
        fork
            // three sequences in a row, so that each start clears the last result
            begin : good_channel
                logic [2:0] flags;
                realtime begin_ns;
                for (int n = 0; n < 3; n++) begin
                    good.run_sequence(flags, begin_ns);
                    good.check_flags(flags, CLEAR, CLEAR, $sformatf("good channel, sequence %0d", n));
                    good.show(flags, $sformatf("good channel, sequence %0d", n));
                    #(5000);
                end
            end

            begin : small_step_missed
                logic [2:0] flags;
                realtime begin_ns;
                for (int n = 0; n < 2; n++) begin
                    missed.run_sequence(flags, begin_ns);
                    missed.check_flags(flags, SET, CLEAR, $sformatf("small step missed, sequence %0d", n));
                    missed.show(flags, $sformatf("small step missed, sequence %0d", n));
                end
            end

            begin : counted_twice
                logic [2:0] flags;
                realtime begin_ns;
                double_count.run_sequence(flags, begin_ns);
                double_count.check_flags(flags, CLEAR, SET, "double count");
                double_count.show(flags, "double count");
            end

            begin : hits_late
                logic [2:0] flags;
                realtime begin_ns;
                late.run_sequence(flags, begin_ns);
                late.check_flags(flags, SET, SET, "hits after the response window");
                late.show(flags, "hits after the response window");
            end

            begin : pulses_long
                logic [2:0] flags;
                realtime begin_ns;
                long_pulses.run_sequence(flags, begin_ns);
                long_pulses.check_flags(flags, CLEAR, CLEAR, "hit pulses of 2.5 us");
                long_pulses.show(flags, "hit pulses of 2.5 us");
            end

            // one 2 fC event 10 us into the idle window, then a clean sequence
            begin : event_in_idle
                logic [2:0] flags;
                realtime begin_ns;
                fork
                    #(10000) idle_event.detector_event(2.0);
                join_none
                idle_event.run_sequence(flags, begin_ns);
                idle_event.check_flags(flags, CLEAR, SET, "event in the idle window");
                idle_event.show(flags, "event in the idle window");
                #(5000);
                idle_event.run_sequence(flags, begin_ns);
                idle_event.check_flags(flags, CLEAR, CLEAR, "after the event in the idle window");
                idle_event.show(flags, "after the event in the idle window");
            end
        join
        directed_finished = 1'b1;
    end

    // background events
    bit [4:0] poisson_finished;

    poisson_run #(.NAME("1 kevents/s"), .RATE_KEVENTS(1.0), .SEED(11)) rate_1k (.clk(clk), .rst_n(rst_n), .finished(poisson_finished[0]));
    poisson_run #(.NAME("3 kevents/s"), .RATE_KEVENTS(3.0), .SEED(23)) rate_3k (.clk(clk), .rst_n(rst_n), .finished(poisson_finished[1]));
    poisson_run #(.NAME("10 kevents/s"), .RATE_KEVENTS(10.0), .SEED(37)) rate_10k (.clk(clk), .rst_n(rst_n), .finished(poisson_finished[2]));
    poisson_run #(.NAME("30 kevents/s"), .RATE_KEVENTS(30.0), .SEED(41)) rate_30k (.clk(clk), .rst_n(rst_n), .finished(poisson_finished[3]));
    poisson_run #(.NAME("100 kevents/s"), .RATE_KEVENTS(100.0), .SEED(53)) rate_100k (.clk(clk), .rst_n(rst_n), .finished(poisson_finished[4]));

    initial begin
        wait (directed_finished && &poisson_finished);
        $display("sequencer_tb failures = %0d",
                 good.failures + missed.failures + double_count.failures + idle_event.failures
                 + late.failures + long_pulses.failures + rate_1k.unit.failures + rate_3k.unit.failures
                 + rate_10k.unit.failures + rate_30k.unit.failures + rate_100k.unit.failures);
        $display("sequencer_tb finished");
        $finish;
    end
endmodule
