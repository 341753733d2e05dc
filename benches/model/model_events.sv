`timescale 1ns / 1ps

// Drives the channel model with an event list (time in ns, charge in fC, one event a line) and
// writes every HIT edge as its time and level.
module model_events;
    logic test_small = 1'b0;
    logic test_large = 1'b0;
    wire hit;

    channel_model #(
`include "channel_parameters.svh"
    ) channel (.test_small(test_small), .test_large(test_large), .hit(hit));

    integer events_file, edges_file, fields;
    real at_ns, charge_fc, last_ns;

    always @(hit) if ($realtime > 0) $fdisplay(edges_file, "%.3f %0d", $realtime, hit);

    initial begin
        string events_name, edges_name;
        if (!$value$plusargs("events=%s", events_name) || !$value$plusargs("edges=%s", edges_name)) begin
            $display("model_events: +events= and +edges= are required");
            $fatal(1);
        end
        events_file = $fopen(events_name, "r");
        edges_file = $fopen(edges_name, "w");
        if (events_file == 0 || edges_file == 0) begin
            $display("model_events: cannot open %s or %s", events_name, edges_name);
            $fatal(1);
        end

        last_ns = 0.0;
        while (!$feof(events_file)) begin
            fields = $fscanf(events_file, "%f %f\n", at_ns, charge_fc);
            if (fields != 2) begin
                $display("model_events: unreadable line after %.3f ns in %s", last_ns, events_name);
                $fatal(1);
            end
            if (at_ns < last_ns) begin
                $display("model_events: event at %.3f ns comes before %.3f ns", at_ns, last_ns);
                $fatal(1);
            end
            #(at_ns - $realtime);
            channel.detector_event(charge_fc);
            last_ns = at_ns;
        end

        // room for the last pulse to end
        #20000;
        $fclose(edges_file);
        $display("model_events: done at %.3f ns", $realtime);
        $finish;
    end
endmodule
