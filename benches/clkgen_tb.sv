// clkgen testbench with the behavioural tuner

`timescale 1ns / 1ps

module clkgen_tb;

    localparam int READY_CYCLES = 1152;
    localparam realtime T_HALF = 26.042;           // 19.2 MHz, to the picosecond
    localparam realtime T_CLK = 2 * T_HALF;
    localparam real SLOW_GAIN = 0.48, FAST_GAIN = 1.0;
    localparam real BAND = 0.01;                   // cutoff within 1% of its locked value
    localparam realtime READY_LIMIT = 100_000;     // ready within 100 us of the end of reset
    localparam realtime STOP = 20_000;             // clock stopped for 20 us

    // failures

    int failures = 0;
    int names = 0;
    string failed_name [0:63];
    int failed_count [0:63];

    task automatic fail(input string name, input string detail);
        int i;
        failures++;
        for (i = 0; i < names && failed_name[i] != name; i++) ;
        if (i == names) begin
            failed_name[i] = name;
            failed_count[i] = 0;
            names++;
        end
        failed_count[i]++;
        if (failed_count[i] <= 5) $display("FAIL %s at %0.3f us: %s", name, $realtime / 1000, detail);
    endtask

    function automatic string lane_name(input int i);
        return i == 0 ? "slow" : "fast";
    endfunction

    function automatic real magnitude(input real x);
        return x < 0 ? -x : x;
    endfunction

    // clock, stopped low while clk_on is 0
    // The edges are counted, and rst_n and auto sampled, just before each rising edge.

    logic clk = 1'b0, clk_on = 1'b1;
    logic rst_n = 1'b0, auto = 1'b1;
    int edge_n = 0;
    realtime edge_time = 0;             // time of the last rising edge
    int rst_edges = 0;                  // edges since rst_n was last seen low
    logic [2:0] auto_seen = '0;         // auto at the last three edges, newest first
    bit hold_known = 1'b1;              // hold's reference holds (off after a release on an edge)

    initial forever begin
        #(T_HALF);
        if (!clk && clk_on) begin
            edge_n++;
            edge_time = $realtime;
            rst_edges = rst_n ? rst_edges + 1 : 0;
            auto_seen = {auto_seen[1:0], auto};
            clk = 1'b1;
        end else begin
            clk = 1'b0;
        end
    end

    // the two lanes

    for (genvar i = 0; i < 2; i++) begin : lane
        logic ph1, ph2, hold, ready, missing;
        real vc, cutoff;

        clkgen dut (.clk(clk), .rst_n(rst_n), .auto(auto), .missing(missing),
                    .ph1(ph1), .ph2(ph2), .hold(hold), .ready(ready));
        clkgen_tuner #(.LOOP_GAIN(i == 0 ? SLOW_GAIN : FAST_GAIN)) tuner (
            .ph1(ph1), .ph2(ph2), .hold(hold), .rst_n(rst_n), .auto(auto),
            .missing(missing), .vc(vc), .cutoff(cutoff));

        int run_edge = -1;              // edge on which hold last fell, -1 while hold is high
        int start_edge = -1;            // edge of the first phase since, -1 before it
        int alive_edge = 0;             // E3 after missing last fell
        bit alive_wait = 1'b0;          // missing fell, E1 not yet seen
        int rise_edge [2];              // edge on which ph1, ph2 last rose
        realtime fall_time = -1e9;      // last fall of either phase
        realtime ready_time = -1, missing_time = -1, band_time = -1;
        int ready_edge = -1;

        // missing, seen on each edge
        always @(posedge clk) begin
            if (missing) alive_wait = 1'b1;
            else if (alive_wait) begin
                alive_edge = edge_n + 2;
                alive_wait = 1'b0;
            end
        end
        always @(posedge missing) begin
            alive_wait = 1'b1;
            missing_time = $realtime;
            #0.002 if (ready !== 1'b0) fail("ready_at_once_with_missing", $sformatf("lane %s", lane_name(i)));
        end

        // the phases: never both high, each high from one clk edge to the next, at least one
        // clk period low between any two
        always @(ph1 or ph2)
            if (ph1 === 1'b1 && ph2 === 1'b1) fail("phases_overlap", $sformatf("lane %s", lane_name(i)));

        for (genvar p = 0; p < 2; p++) begin : phase
            wire ph = p == 0 ? ph1 : ph2;
            realtime rise_time;
            always @(posedge ph) begin
                rise_time = $realtime;
                rise_edge[p] = edge_n;
                if ($realtime != edge_time)
                    fail("phase_width", $sformatf("lane %s: ph%0d rose off a clk edge", lane_name(i), p + 1));
                if ($realtime - fall_time < T_CLK - 0.0005)
                    fail("dead_time", $sformatf("lane %s: ph%0d rose %0.3f ns after a phase fell",
                         lane_name(i), p + 1, $realtime - fall_time));
            end
            always @(negedge ph) begin
                fall_time = $realtime;
                if (rst_n && (edge_n != rise_edge[p] + 1 || $realtime != edge_time))
                    fail("phase_width", $sformatf("lane %s: ph%0d high for %0d clk edges, %0.3f ns",
                         lane_name(i), p + 1, edge_n - rise_edge[p], $realtime - rise_time));
            end
        end

        always @(negedge hold) run_edge = edge_n;
        always @(posedge hold) begin
            run_edge = -1;
            start_edge = -1;
        end

        always @(posedge ready) begin
            ready_time = $realtime;
            ready_edge = edge_n;
            if (cutoff > 1 + BAND || cutoff < 1 - BAND)
                fail("ready_before_settled", $sformatf("lane %s: cutoff %0.4f of its lock", lane_name(i), cutoff));
        end

        // reset clears at once
        always @(negedge rst_n)
            #0.002 if (ph1 !== 1'b0 || ph2 !== 1'b0 || hold !== 1'b1 || ready !== 1'b0)
                fail("reset_outputs", $sformatf("lane %s: at once in reset ph1 %b ph2 %b hold %b ready %b",
                     lane_name(i), ph1, ph2, hold, ready));

        // reference of every output, between edges
        always @(negedge clk) begin
            bit run, hold_ref, counting;
            int since, due;
            run = run_edge >= 0;
            since = edge_n - run_edge;
            if (run && start_edge < 0 && (ph1 || ph2)) start_edge = edge_n;
            hold_ref = !(rst_n && rst_edges >= 3 && auto_seen[2]);
            counting = rst_n && start_edge >= 0 && !missing && !alive_wait;
            due = (start_edge > alive_edge ? start_edge : alive_edge) + READY_CYCLES;

            // (Icarus's $isunknown reads a concatenation as unknown)
            if ((^{ph1, ph2, hold, ready}) === 1'bx)
                fail("unknown_output", $sformatf("lane %s: ph1 %b ph2 %b hold %b ready %b", lane_name(i), ph1, ph2, hold, ready));
            if (!rst_n && (ph1 || ph2 || !hold || ready))
                fail("reset_outputs", $sformatf("lane %s: in reset ph1 %b ph2 %b hold %b ready %b", lane_name(i), ph1, ph2, hold, ready));
            if (auto_seen == 3'b000 && (ph1 || ph2 || !hold || ready))
                fail("auto_off_outputs", $sformatf("lane %s: auto low for 3 edges, ph1 %b ph2 %b hold %b ready %b",
                     lane_name(i), ph1, ph2, hold, ready));
            if (hold_known && hold !== hold_ref)
                fail("hold_timing", $sformatf("lane %s: hold %b, %b expected", lane_name(i), hold, hold_ref));
            if (ph1 !== (run && since % 4 == 0) || ph2 !== (run && since % 4 == 2))
                fail("phase_sequence", $sformatf("lane %s: ph1 %b ph2 %b on edge %0d after hold fell",
                     lane_name(i), ph1, ph2, run ? since : -1));
            if (ready !== (counting && edge_n >= due))
                fail("ready_timing", $sformatf("lane %s: ready %b on edge %0d, due on edge %0d (counting %b)",
                     lane_name(i), ready, edge_n, due, counting));
            if (ready && (cutoff > 1 + BAND || cutoff < 1 - BAND))
                fail("cutoff_while_ready", $sformatf("lane %s: cutoff %0.4f of its lock", lane_name(i), cutoff));
            if (cutoff > 1 + BAND || cutoff < 1 - BAND) band_time = -1;
            else if (band_time < 0) band_time = $realtime;
        end
    end

    // sequences

    realtime released;          // end of the last reset
    int released_edge;
    real ready_us = -1;

    task automatic assert_reset;
        @(negedge clk) #7.001 rst_n = 1'b0;
    endtask

    // release rst_n at an offset after a rising edge of clk (0: on the edge)
    task automatic release_reset(input realtime offset);
        @(posedge clk);
        if (offset > 0) #(offset);
        else hold_known = 1'b0;    // the release races the edge in the flops, either way is right
        rst_n = 1'b1;
        released = $realtime;
        released_edge = edge_n;
    endtask

    // wait for ready in both lanes, at most 100 us after from
    task automatic await_ready(input realtime from, input string what);
        while (!(lane[0].ready && lane[1].ready) && $realtime - from <= READY_LIMIT) #10;
        if (!lane[0].ready) fail("ready_within_100us", $sformatf("lane slow: %s", what));
        if (!lane[1].ready) fail("ready_within_100us", $sformatf("lane fast: %s", what));
        $display("%s: ready after %0.3f us (slow) and %0.3f us (fast), cutoff within 1%% after %0.3f us and %0.3f us",
                 what, (lane[0].ready_time - from) / 1000, (lane[1].ready_time - from) / 1000,
                 lane[0].band_time > from ? (lane[0].band_time - from) / 1000 : 0.0,
                 lane[1].band_time > from ? (lane[1].band_time - from) / 1000 : 0.0);
    endtask

    // both lanes' vc over a stop, the largest deviation from its value at the start
    real start_vc [2], drift [2];

    task automatic watch_vc(input realtime span);
        realtime end_time;
        start_vc[0] = lane[0].vc;
        start_vc[1] = lane[1].vc;
        drift[0] = 0;
        drift[1] = 0;
        end_time = $realtime + span;
        while ($realtime < end_time) begin
            #100;
            if (magnitude(lane[0].vc - start_vc[0]) > drift[0]) drift[0] = magnitude(lane[0].vc - start_vc[0]);
            if (magnitude(lane[1].vc - start_vc[1]) > drift[1]) drift[1] = magnitude(lane[1].vc - start_vc[1]);
        end
        drift[0] = drift[0] / start_vc[0];
        drift[1] = drift[1] / start_vc[1];
    endtask

    // clock stopped for 20 us, low, in the cycle of the given phase (0 for a dead cycle)
    task automatic stop_clock(input int phase);
        realtime stopped;
        string what;
        do @(negedge clk); while (phase == 1 ? !lane[0].ph1 : phase == 2 ? !lane[0].ph2 : lane[0].ph1 || lane[0].ph2);
        clk_on = 1'b0;
        stopped = $realtime;
        if (phase == 0) what = "dead cycle";
        else what = $sformatf("ph%0d high", phase);
        watch_vc(STOP);
        for (int i = 0; i < 2; i++) begin
            realtime seen = i == 0 ? lane[0].missing_time : lane[1].missing_time;
            if (seen < stopped) fail("missing_on_stopped_clock", $sformatf("lane %s: %s", lane_name(i), what));
            else $display("clock stopped (%s): missing after %0.3f us (lane %s)", what, (seen - stopped) / 1000, lane_name(i));
            if (drift[i] > BAND) fail("vc_held_on_stopped_clock", $sformatf("lane %s: %0.3f%%", lane_name(i), 100 * drift[i]));
        end
        if (lane[0].ready !== 1'b0) fail("ready_falls_on_stopped_clock", $sformatf("lane slow: %s", what));
        if (lane[1].ready !== 1'b0) fail("ready_falls_on_stopped_clock", $sformatf("lane fast: %s", what));
        $display("clock stopped (%s) for 20 us: vc moved %0.4f%% (slow) and %0.4f%% (fast)", what, 100 * drift[0], 100 * drift[1]);
        clk_on = 1'b1;
        await_ready($realtime, $sformatf("clock restarted after a stop (%s)", what));
    endtask

    // settling of the model from reset, the figure and a check of its two loop settings
    task automatic first_acquisition;
        real settle [2];
        settle[0] = (lane[0].band_time - released) / 1000;
        settle[1] = (lane[1].band_time - released) / 1000;
        if (lane[0].ready_time > released) ready_us = (lane[0].ready_time - released) / 1000;
        if (!(settle[0] > 30 && settle[0] < 50))
            fail("model_settling", $sformatf("slow loop settles in %0.2f us, 30 to 50 us expected", settle[0]));
        if (!(settle[1] > 12 && settle[1] < 22))
            fail("model_settling", $sformatf("fast loop settles in %0.2f us, 12 to 22 us expected", settle[1]));
    endtask

    // ready and the first phase after a release of rst_n, in edges
    task automatic release_latency(input realtime offset);
        int first, ready_after;
        bit on_edge = offset == 0;
        while (lane[0].hold && $realtime - released < 1000) #1;
        first = lane[0].run_edge - released_edge;
        while (edge_n < released_edge + 3) @(posedge clk);
        hold_known = 1'b1;
        if (!(first == 3 || on_edge && first == 2))
            fail("release_latency", $sformatf("offset %0.3f ns: ph1 on E%0d, E3 expected", offset, first));
        await_ready(released, $sformatf("reset released %0.3f ns after a clk edge", offset));
        for (int i = 0; i < 2; i++) begin
            ready_after = (i == 0 ? lane[0].ready_edge : lane[1].ready_edge) - released_edge;
            if (ready_after != first + READY_CYCLES + 5)
                fail("ready_latency", $sformatf("lane %s, offset %0.3f ns: ready on E%0d, E%0d expected",
                     lane_name(i), offset, ready_after, first + READY_CYCLES + 5));
        end
        $display("reset released %0.3f ns after a clk edge: ph1 on E%0d, ready on E%0d (slow) and E%0d (fast)",
                 offset, first, lane[0].ready_edge - released_edge, lane[1].ready_edge - released_edge);
    endtask

    realtime offsets [6];

    initial begin
        offsets[0] = 0.001;
        offsets[1] = 5.001;
        offsets[2] = 26.043;
        offsets[3] = 39.001;
        offsets[4] = T_CLK - 0.001;
        offsets[5] = 0;
        lane[0].rise_edge[0] = -1;
        lane[0].rise_edge[1] = -1;
        lane[1].rise_edge[0] = -1;
        lane[1].rise_edge[1] = -1;

        // power-up reset, then the first acquisition
        #2000.001;
        release_reset(13.001);
        release_latency(13.001);
        first_acquisition();

        // clock stopped for 20 us, once with ph2 stuck high and once in a dead cycle
        #10_000;
        stop_clock(2);
        #5_000;
        stop_clock(0);

        // auto toggled 1 -> 0 -> 1
        #5_000;
        @(negedge clk) #17.001 auto = 1'b0;
        watch_vc(10_000);
        if (drift[0] > BAND || drift[1] > BAND)
            fail("vc_held_with_auto_off", $sformatf("%0.3f%% (slow), %0.3f%% (fast)", 100 * drift[0], 100 * drift[1]));
        if (lane[0].ph1 || lane[0].ph2 || !lane[0].hold || lane[0].ready || lane[1].ph1 || lane[1].ph2 || !lane[1].hold || lane[1].ready)
            fail("auto_off_outputs", "phases, hold or ready after 10 us of auto at 0");
        $display("auto at 0 for 10 us: vc moved %0.4f%% (slow) and %0.4f%% (fast)", 100 * drift[0], 100 * drift[1]);
        @(negedge clk) #31.001 auto = 1'b1;
        await_ready($realtime, "auto back at 1");

        // reset mid-run, then the release at several offsets from a clk edge
        for (int k = 0; k < 6; k++) begin
            #3_000;
            assert_reset();
            #3_000;
            if (magnitude(lane[0].vc - 1.0) > 0.02 || magnitude(lane[1].vc - 1.0) > 0.02)
                fail("vc_preset", $sformatf("vc %0.3f V and %0.3f V in reset", lane[0].vc, lane[1].vc));
            release_reset(offsets[k]);
            release_latency(offsets[k]);
        end

        #1_000;
        for (int i = 0; i < names; i++) $display("failed check: %s (%0d times)", failed_name[i], failed_count[i]);
        $display("failures = %0d", failures);
        $display("ready_us = %0.3f", ready_us);
        $finish;
    end

    // the whole run, in case a wait never ends
    initial begin
        #2_000_000;
        fail("time_out", "the sequence did not finish in 2 ms");
        $display("failures = %0d", failures);
        $display("ready_us = %0.3f", ready_us);
        $finish;
    end

endmodule
