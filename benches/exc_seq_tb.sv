// Sequencer testbench around the exciter model

`timescale 1ns / 1ps

module exc_seq_tb;

    localparam real CLOCK_NS = 1000.0;
    localparam real SAMPLE_NS = 250.0;
    localparam real STEP_NS = 10.0;
    localparam int  PERIOD = 100;
    localparam int  HALF = 50;
    localparam int  TRIM_CODE = 12;
    localparam real SENSOR_RESISTANCE = 10e3;
    localparam int  REPORTED = 20;

    // {SRC_EXC, SRC_DUMP, SNK_EXC, SNK_DUMP, POL}
    localparam logic [4:0] PARK = 5'b01010;

    logic clk = 1'b0;
    logic rst_n;
    logic src_exc;
    logic src_dump;
    logic snk_exc;
    logic snk_dump;
    logic pol;

    real temperature = 27.0;
    real supply = 1.2;
    real reference_current;
    real source_current;
    real sink_current;
    real sensor_current;
    real sensor_voltage;

    string test;
    string netlist;
    int failures = 0;
    int unknown_outputs = 0;
    int overlap = 0;
    int direction = 0;
    bit open_source = 1'b0;
    bit open_sink = 1'b0;
    bit reversed_wrong = 1'b0;
    bit monitoring = 1'b0;
    real previous_voltage = 0.0;

    exc_seq dut (
        .clk(clk), .rst_n(rst_n),
        .src_exc(src_exc), .src_dump(src_dump), .snk_exc(snk_exc), .snk_dump(snk_dump),
        .pol(pol)
    );

    exc_model #(.STEP_NS(STEP_NS)) model (
        .temperature(temperature), .supply(supply), .trim(5'(TRIM_CODE)),
        .src_exc(src_exc), .src_dump(src_dump), .snk_exc(snk_exc), .snk_dump(snk_dump),
        .reference_current(reference_current), .source_current(source_current),
        .sink_current(sink_current), .sensor_current(sensor_current),
        .sensor_voltage(sensor_voltage)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Phase table, count by count
    function automatic logic [4:0] phase(input int count, input bit first);
        if (count == 0)
            return {1'b1, 1'b1, !first, 1'b1, 1'b1};
        if (count < HALF)
            return 5'b10011;
        if (count == HALF)
            return 5'b11110;
        return 5'b01100;
    endfunction

    function automatic logic [4:0] outputs();
        return {src_exc, src_dump, snk_exc, snk_dump, pol};
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("exc_seq_tb: %s: FAIL at %0t ns: %s", netlist, $time, message);
    endtask

    task automatic expect_outputs(input logic [4:0] expected, input string where);
        if (outputs() !== expected)
            fail($sformatf("%s: outputs %b, expected %b", where, outputs(), expected));
    endtask

    // Wait for the next sample, a quarter period after the rising edge
    task automatic next_sample();
        @(posedge clk);
        #(SAMPLE_NS);
    endtask

    // Release reset in the low half of the clock, away from every edge
    task automatic release_reset();
        @(negedge clk);
        #(SAMPLE_NS);
        rst_n = 1'b1;
    endtask

    // Check every count from 0, after the two synchroniser periods in park
    // when the run starts from reset
    task automatic run_counts(input int counts, input bit from_reset);
        real settled;
        real magnitude;
        bit first;
        if (from_reset) begin
            for (int edge_index = 0; edge_index < 2; edge_index++) begin
                next_sample();
                expect_outputs(PARK, $sformatf("synchroniser period %0d", edge_index + 1));
            end
        end
        overlap = 0;
        for (int step = 0; step < counts; step++) begin
            int count = step % PERIOD;
            first = from_reset && step == 0;
            next_sample();
            expect_outputs(phase(count, first), $sformatf("count %0d", count));

            // Count the make-before-break periods of each reversal
            if (src_exc === 1'b1 && src_dump === 1'b1 && snk_exc === 1'b1 && snk_dump === 1'b1)
                overlap++;
            if ((count == 1 && !(from_reset && step == 1)) || count == HALF + 1) begin
                if (overlap != 1)
                    fail($sformatf("reversal before count %0d overlaps for %0d periods", count, overlap));
                overlap = 0;
            end
            if (count == 1)
                overlap = 0;

            // Watch the sensor through the reversal that follows
            if (count == HALF - 1)
                direction = -1;
            else if (count == PERIOD - 1)
                direction = 1;
            else if (count == 10 || count == HALF + 10)
                direction = 0;

            // Settled sensor voltage at the end of each half
            if (count == HALF - 1 || count == PERIOD - 1) begin
                settled = SENSOR_RESISTANCE * ((count == HALF - 1) ? source_current : -sink_current);
                magnitude = (settled < 0.0) ? -settled : settled;
                if (sensor_voltage * settled <= 0.0
                        || (sensor_voltage - settled) / settled > 1e-3
                        || (sensor_voltage - settled) / settled < -1e-3)
                    fail($sformatf("count %0d: sensor %.4f mV, settled %.4f mV",
                        count, sensor_voltage * 1e3, settled * 1e3));
                if (magnitude < 9.6e-3 || magnitude > 10.4e-3)
                    fail($sformatf("count %0d: sensor %.4f mV is not 10 mV within 4%%", count, settled * 1e3));
            end
            if (count == PERIOD - 1 && from_reset)
                $display("exc_seq_tb: %s: period %0d checked, sensor %+.4f mV and %+.4f mV, %0d failures",
                    netlist, step / PERIOD + 1, SENSOR_RESISTANCE * source_current * 1e3,
                    -SENSOR_RESISTANCE * sink_current * 1e3, failures);
        end
    endtask

    // Run on from the end of a checked run to a count, assert reset between
    // clock edges, and check park at once and through three edges
    task automatic reset_at(input int count);
        run_counts(count + 1, 1'b0);
        #(CLOCK_NS / 2.0);
        rst_n = 1'b0;
        #1;
        expect_outputs(PARK, $sformatf("reset asserted at count %0d", count));
        direction = 0;
        for (int edge_index = 0; edge_index < 3; edge_index++) begin
            next_sample();
            expect_outputs(PARK, "reset held");
        end
        $display("exc_seq_tb: %s: reset at count %0d parked the bridge", netlist, count);
        release_reset();
    endtask

    // Step with the model and watch each mirror and the sensor
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            #(STEP_NS);
            if (monitoring) begin
                if (source_current == 0.0 && !open_source)
                    fail("source mirror has both switches open");
                if (sink_current == 0.0 && !open_sink)
                    fail("sink mirror has both switches open");
                open_source = source_current == 0.0;
                open_sink = sink_current == 0.0;
                if (direction != 0 && direction * (sensor_voltage - previous_voltage) < -1e-9) begin
                    if (!reversed_wrong)
                        fail($sformatf("sensor moves against its final direction, %.6f mV",
                            (sensor_voltage - previous_voltage) * 1e3));
                    reversed_wrong = 1'b1;
                end
                if (direction == 0)
                    reversed_wrong = 1'b0;
            end
            previous_voltage = sensor_voltage;
        end
    end

    initial begin
        if (!$value$plusargs("test=%s", test))
            test = "phases";
        if (!$value$plusargs("netlist=%s", netlist))
            netlist = "rtl";
        $display("exc_seq_tb: %s: test %s", netlist, test);

        // Power up with the flip-flops unknown and reset low
        rst_n = 1'b0;
        #(SAMPLE_NS);

        if (test == "reset") begin
            count_unknown("in reset before the first clock edge");
            for (int edge_index = 0; edge_index < 3; edge_index++) begin
                next_sample();
                count_unknown("in reset");
            end
            release_reset();
            for (int step = 0; step < PERIOD + 2; step++) begin
                next_sample();
                count_unknown("after release");
            end
            $display("unknown_outputs = %0d", unknown_outputs);
            $finish;
        end

        expect_outputs(PARK, "reset before the first clock edge");
        monitoring = 1'b1;
        for (int edge_index = 0; edge_index < 3; edge_index++) begin
            next_sample();
            expect_outputs(PARK, "reset held");
        end
        release_reset();
        run_counts(3 * PERIOD, 1'b1);
        $display("exc_seq_tb: %s: three periods from reset checked", netlist);

        // Reset in the positive half, then in the negative half
        reset_at(HALF / 2);
        run_counts(2 * PERIOD, 1'b1);
        reset_at(HALF + HALF / 2);
        run_counts(2 * PERIOD, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

    // Count each output once if it is ever unknown
    bit [4:0] seen_unknown = '0;
    task automatic count_unknown(input string where);
        string names[5] = '{"POL", "SNK_DUMP", "SNK_EXC", "SRC_DUMP", "SRC_EXC"};
        logic [4:0] now = outputs();
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if ($isunknown(now[bit_index]) && !seen_unknown[bit_index]) begin
                seen_unknown[bit_index] = 1'b1;
                unknown_outputs++;
                $display("exc_seq_tb: %s: %s unknown %s", netlist, names[bit_index], where);
            end
        end
    endtask

    // Stop a hung run
    initial begin
        #(2000.0 * CLOCK_NS);
        $display("exc_seq_tb: %s: FAIL: run did not finish", netlist);
        $fatal(1);
    end

endmodule
