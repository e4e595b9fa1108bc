`timescale 1ns/1ps

module tb_tutqo_seq;

    localparam real period    = 2.0;
    localparam real settle    = 0.1;
    localparam real off_delay = 0.05;
    localparam real never     = 1.0e6;
    localparam int  edges     = 18;

    // charge falls at the fourth or fifth clock edge after en, by synchronizer phase
    localparam int  charge_fall_first = 4;
    localparam int  charge_fall_last  = 5;

    logic clk = 1'b0;
    logic en;
    logic ready;
    wire  charge;
    wire  buf_en;

    int      failures  = 0;
    realtime last_edge = -1.0;
    realtime en_fall   = 0.0;

    // charge and buf_en just after each clock edge of one wake-up, and the edge times
    logic    charge_seen [1:edges];
    logic    buf_seen    [1:edges];
    realtime edge_time   [1:edges];

    tutqo_seq dut (
        .clk   (clk),
        .en    (en),
        .ready (ready),
        .charge(charge),
        .buf_en(buf_en)
    );

    always #(period / 2) clk = ~clk;

    // behavioural model of the analog macro
    // With use_model set, READY rises model_delay after charge falls with en high and
    // drops when en falls; each edge of en voids a rise still pending.
    logic    use_model   = 1'b0;
    real     model_delay = 0.0;
    int      en_edges    = 0;
    int      pending;
    realtime charge_fall = -1.0;
    realtime ready_rise  = -1.0;

    always @(en) en_edges++;

    always @(negedge en)
        if (use_model)
            ready = 1'b0;

    always @(negedge charge) begin
        if (use_model && en === 1'b1) begin
            charge_fall = $realtime;
            pending     = en_edges;
            #(model_delay);
            if (use_model && en === 1'b1 && en_edges == pending) begin
                ready      = 1'b1;
                ready_rise = $realtime;
            end
        end
    end

    function automatic void fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endfunction

    // power-down state
    always @(negedge en) begin
        en_fall = $realtime;
        #(off_delay);
        if (en === 1'b0 && (charge !== 1'b1 || buf_en !== 1'b0))
            fail($sformatf("outputs not in OFF just after en fell at %0.3f ns", $realtime));
    end

    always @(posedge clk) begin
        last_edge = $realtime;
        if (en === 1'b0 && $realtime > en_fall + off_delay) begin
            #(settle);
            if (en === 1'b0 && (charge !== 1'b1 || buf_en !== 1'b0))
                fail($sformatf("outputs not in OFF while en low at %0.3f ns", $realtime));
        end
    end

    // output changes
    always @(charge or buf_en) begin
        if (en === 1'b0 && $realtime > en_fall + off_delay)
            fail($sformatf("output moved while en low at %0.3f ns", $realtime));
        else if (en === 1'b1 && $realtime != last_edge)
            fail($sformatf("output moved away from a clock edge at %0.3f ns", $realtime));
        if (charge === 1'b1 && buf_en === 1'b1)
            fail($sformatf("buf_en high while charge high at %0.3f ns", $realtime));
    end

    // charge through synchronization and three cycles; returns the edge where it fell
    function automatic int charge_checks(input string label, input int stop_edge);
        int fall_edge = 0;
        for (int n = 1; n <= stop_edge; n++) begin
            if (n < charge_fall_first && charge_seen[n] !== 1'b1)
                fail($sformatf("%s: charge not high at edge %0d", label, n));
            else if (n >= charge_fall_last && charge_seen[n] !== 1'b0)
                fail($sformatf("%s: charge not low at edge %0d", label, n));
            else if (n > 1 && charge_seen[n - 1] === 1'b0 && charge_seen[n] !== 1'b0)
                fail($sformatf("%s: charge rose again at edge %0d", label, n));
            if (fall_edge == 0 && charge_seen[n] === 1'b0)
                fall_edge = n;
        end
        return fall_edge;
    endfunction

    // one wake-up
    // Times are in ns after the clock edge that precedes en. A negative ready_rise holds
    // ready high from OFF, and a time of never leaves that event out.
    task automatic wake(
        input real phase,
        input real ready_rise,
        input real ready_drop,
        input real ready_again,
        input int  stop_edge,
        input real fall_phase,
        input int  off_edges
    );
        int     ready_edge;
        int     fall_edge;
        int     buf_first;
        int     buf_last;
        real    ready_final;
        string  label;

        if (ready_rise < 0.0)
            ready = 1'b1;

        @(posedge clk);
        $sformat(label, "en %0.2f ns after the edge at %0.1f ns", phase, $realtime);
        fork
            begin
                #(phase) en = 1'b1;
            end
            begin
                if (ready_rise >= 0.0 && ready_rise < never) begin
                    #(ready_rise) ready = 1'b1;
                end
                if (ready_drop < never) begin
                    #(ready_drop - (ready_rise < 0.0 ? 0.0 : ready_rise)) ready = 1'b0;
                    if (ready_again < never) begin
                        #(ready_again - ready_drop) ready = 1'b1;
                    end
                end
            end
        join_none

        // sample after every edge
        for (int n = 1; n <= stop_edge; n++) begin
            @(posedge clk);
            #(settle);
            charge_seen[n] = charge;
            buf_seen[n]    = buf_en;
        end
        #(fall_phase - settle) en = 1'b0;
        wait fork;

        fall_edge = charge_checks(label, stop_edge);

        // buf_en after charge and synchronized ready
        ready_final = (ready_again < never) ? ready_again : ready_rise;
        if (ready_final >= never)
            ready_edge = 0;
        else if (ready_final < 0.0)
            ready_edge = 1;
        else
            ready_edge = $rtoi(ready_final / period) + 1;

        if (fall_edge == 0 || ready_edge == 0) begin
            buf_first = edges + 1;
            buf_last  = edges + 1;
        end else begin
            buf_first = (fall_edge + 1 > ready_edge + 1) ? fall_edge + 1 : ready_edge + 1;
            buf_last  = (fall_edge + 1 > ready_edge + 2) ? fall_edge + 1 : ready_edge + 2;
        end
        if (stop_edge == edges && buf_last > edges)
            fail($sformatf("%s: case too short to reach RUN", label));

        for (int n = 1; n <= stop_edge; n++) begin
            if (n < buf_first && buf_seen[n] !== 1'b0)
                fail($sformatf("%s: buf_en not low at edge %0d", label, n));
            else if (n >= buf_last && buf_seen[n] !== 1'b1)
                fail($sformatf("%s: buf_en not high at edge %0d", label, n));
            else if (n > 1 && buf_seen[n - 1] === 1'b1 && buf_seen[n] !== 1'b1)
                fail($sformatf("%s: buf_en fell at edge %0d with en high", label, n));
        end

        repeat (off_edges) @(posedge clk);
        ready = 1'b0;
    endtask

    // one wake-up against the macro model: READY rises delay ns after charge falls, is
    // taken at the first clock edge after it, and buf_en rises two edges later
    task automatic wake_model(input real phase, input real delay, input real fall_phase);
        int    ready_edge;
        string label;

        use_model   = 1'b1;
        model_delay = delay;
        charge_fall = -1.0;
        ready_rise  = -1.0;
        @(posedge clk);
        $sformat(label, "en %0.2f ns after the edge at %0.1f ns, READY %0.2f ns after charge",
                 phase, $realtime, delay);
        fork
            begin
                #(phase) en = 1'b1;
            end
        join_none

        for (int n = 1; n <= edges; n++) begin
            @(posedge clk);
            edge_time[n] = $realtime;
            #(settle);
            charge_seen[n] = charge;
            buf_seen[n]    = buf_en;
        end
        #(fall_phase - settle) en = 1'b0;
        wait fork;

        void'(charge_checks(label, edges));
        ready_edge = 0;
        if (ready_rise < 0.0 || ready_rise - charge_fall < delay - 1.0e-6
                || ready_rise - charge_fall > delay + 1.0e-6)
            fail($sformatf("%s: READY did not rise %0.2f ns after charge fell", label, delay));
        else
            for (int n = edges; n >= 1; n--)
                if (edge_time[n] > ready_rise)
                    ready_edge = n;
        if (ready_edge == 0 || ready_edge + 2 > edges)
            fail($sformatf("%s: case too short to reach RUN", label));
        else
            for (int n = 1; n <= edges; n++) begin
                if (n < ready_edge + 2 && buf_seen[n] !== 1'b0)
                    fail($sformatf("%s: buf_en not low at edge %0d", label, n));
                else if (n >= ready_edge + 2 && buf_seen[n] !== 1'b1)
                    fail($sformatf("%s: buf_en not high at edge %0d", label, n));
            end

        repeat (3) @(posedge clk);
        if (ready !== 1'b0)
            fail($sformatf("%s: READY still high after en fell", label));
        use_model = 1'b0;
    endtask

    // watchdog
    initial begin
        #(20000.0);
        $fatal(1, "testbench did not finish");
    end

    initial begin
        en    = 1'b0;
        ready = 1'b0;
        repeat (4) @(posedge clk);

        // en while clk is high
        wake(0.05, -1.0,  24.5,  never, edges, 0.3,  3);
        wake(0.30,  4.4,  24.5,  never, edges, 1.4,  3);
        wake(0.50,  7.5,  24.5,  never, edges, 0.6,  3);
        wake(0.75, 14.7,  26.3,  never, edges, 1.9,  3);
        wake(0.95,  2.2,   4.2,   16.5, edges, 0.1,  3);

        // en while clk is low
        wake(1.05, -1.0,  24.5,  never, edges, 1.05, 3);
        wake(1.30,  4.4,  24.5,  never, edges, 0.5,  3);
        wake(1.50,  9.5,  24.5,  never, edges, 1.7,  3);
        wake(1.75, 18.3,  29.0,  never, edges, 0.9,  3);
        wake(1.95,  2.2,   4.2,   16.5, edges, 1.3,  3);

        // en falls in CHARGE, then in WAIT with ready pending
        wake(0.50, -1.0,  never, never, 3,     0.6,  3);
        wake(1.50, 14.5,  never, never, 8,     1.2,  0);

        // short OFF before this one
        wake(0.20, -1.0,  24.5,  never, edges, 0.8,  4);

        // READY from the macro model, swept over its delay after charge falls
        // In the wake bench of the CI sign-off run of 2aa7fc6, READY rises 9.54 ns (fast,
        // -40 C) to 9.96 ns (slow) after en; the first rising clock edge comes 1.0 to 1.2 ns
        // after en, and the fifth leads READY by 0.38 ns (fast, -40 C) to 0.95 ns (slow).
        // The synthesized sequencer alone, on each run's en and clock, drops charge at that
        // fifth edge, 0.28 ns (fast) to 0.68 ns (slow) after it, so READY follows charge by
        // 0.10 ns (fast, -40 C) to 0.28 ns (slow). Released at the fourth edge, charge would
        // lead READY by 2.95 ns at most (slow). The Crossings record lists no wake time.
        // The sweep runs from 0.1 ns to 3.1 ns in steps of 0.1 ns, with en in either clock
        // phase, and leaves out 2.0 ns, where READY would rise on a clock edge.
        for (int step = 1; step <= 31; step++) begin
            if (step != 20) begin
                wake_model(0.50, 0.1 * step, 0.7);
                wake_model(1.50, 0.1 * step, 0.7);
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
