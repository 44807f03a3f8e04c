`timescale 1ns / 1ps

module cal_sar_tb;

    localparam int SETTLE = 32;
    localparam int IDLE = 50;
    localparam int WAKE = 30;
    localparam int PERIOD = 100;
    localparam int DONE_EDGE = SETTLE + 11;
    localparam real LSB_MV = 0.625;

    logic clk;
    logic rst_n;
    logic rx_en = 1'b0;
    logic sleep = 1'b0;
    logic cmp = 1'b0;
    logic [5:0] trim;
    logic strobe, cal_done, rx_gate, hold, pd;

    int failures = 0;
    int unknown_outputs = 0;
    real offset_mv = 0.0;
    int seed = 1;

    cal_sar #(.SETTLE_CYCLES(SETTLE), .IDLE_CYCLES(IDLE), .WAKE_CYCLES(WAKE)) dut (.*);

    // clock, which the bench holds at either level while pd is high
    logic clock_free = 1'b0;
    logic clock_run = 1'b1;
    logic clock_level = 1'b0;
    bit clock_stopped = 1'b0;

    always #(PERIOD / 2) clock_free = ~clock_free;

    assign clk = clock_run ? clock_free : clock_level;

    // channel model, the comparator latches on the strobe rising edge
    always @(posedge strobe) cmp <= (offset_mv - (int'(trim) - 32) * LSB_MV) > 0.0;

    always @(posedge strobe) begin
        if (cal_done) begin
            $display("strobe after cal_done at %0t", $time);
            failures++;
        end
    end

    function automatic bit unknown();
        return (^{trim, strobe, cal_done, rx_gate, hold, pd}) === 1'bx;
    endfunction

    function automatic int expected_code(input real offset);
        int code = 0;
        for (int trial = 0; trial < 64; trial++)
            if (offset - (trial - 32) * LSB_MV > 0.0) code = trial;
        return code;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            if (failures < 40)
                $display("fail: %s (offset %0.2f mV, trim %0d) at %0t", what, offset_mv, trim, $time);
            failures++;
        end
    endtask

    // reference, counted in rising edges since the reset release
    typedef enum logic [1:0] {CALIBRATING, AWAKE, ASLEEP, WAKING} power_state;

    int edges = 0;
    logic [2:0] rx_seen = '0;
    logic [1:0] sleep_seen = '0;
    logic [1:0] awake_seen = '0;
    logic hold_model = 1'b1;
    int idle_model = 0;
    power_state state = CALIBRATING;
    power_state state_before;
    int wake_edge = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges = 0;
            rx_seen = '0;
            sleep_seen = '0;
            awake_seen = '0;
            hold_model = 1'b1;
            idle_model = 0;
            state = CALIBRATING;
            wake_edge = 0;
        end else begin
            edges++;
            state_before = state;

            // sleep acts two edges after it is sampled, and not before the search has ended
            case (state)
                CALIBRATING:
                    if (edges == DONE_EDGE && sleep_seen[1]) state = ASLEEP;
                    else if (edges == DONE_EDGE) state = AWAKE;
                AWAKE:
                    if (sleep_seen[1]) state = ASLEEP;
                ASLEEP:
                    if (!sleep_seen[1]) begin
                        state = WAKING;
                        wake_edge = 3;
                    end
                WAKING:
                    if (sleep_seen[1]) begin
                        state = ASLEEP;
                    end else begin
                        wake_edge++;
                        if (wake_edge == WAKE + 1) state = AWAKE;
                    end
            endcase

            if (state_before != AWAKE || state != AWAKE) begin
                hold_model = 1'b1;
                idle_model = 0;
            end else if (hold_model) begin
                idle_model = 0;
                // a rise counts only if rx_en was sampled low at or after the edge that
                // ended the search or the wake
                if (rx_seen[1] && !rx_seen[2] && awake_seen[1]) hold_model = 1'b0;
            end else if (rx_seen[1] != rx_seen[2]) begin
                idle_model = 0;
            end else if (idle_model == IDLE - 1) begin
                hold_model = 1'b1;
            end else begin
                idle_model++;
            end
            rx_seen = {rx_seen[1:0], rx_en};
            sleep_seen = {sleep_seen[0], sleep};
            awake_seen = {awake_seen[0], state_before == AWAKE};
        end
    end

    // sleep edges in real time, where only a pulse sampled after cal_done is sure to take effect
    realtime sleep_rose = 0.0;
    realtime sleep_fell = -1.0e9;
    realtime sleep_ended = -1.0e9;
    bit sleep_sampled = 1'b0;
    bit slept = 1'b0;
    int pd_rose_edge = 0;

    always @(posedge clk) if (sleep === 1'b1 && cal_done === 1'b1) sleep_sampled = 1'b1;

    always @(posedge sleep) begin
        sleep_rose = $realtime;
        slept = 1'b1;
    end

    always @(negedge sleep) begin
        sleep_fell = $realtime;
        if (sleep_sampled) sleep_ended = $realtime;
        sleep_sampled = 1'b0;
    end

    always @(negedge rst_n) slept = sleep;
    always @(posedge pd) pd_rose_edge = edges;

    // hold rule in real time, free of the synchroniser
    bit rx_rose_after_done = 1'b0;

    always @(posedge rx_en)
        if (cal_done === 1'b1 && pd === 1'b0 && $realtime - sleep_ended >= WAKE * PERIOD)
            rx_rose_after_done = 1'b1;
    always @(negedge cal_done or posedge pd) rx_rose_after_done = 1'b0;

    // invariants just after every clock edge, sampled between the whole-ns stimulus steps
    logic done_before = 1'b0;
    logic [5:0] done_trim;

    always @(clk) begin
        #0.5;
        if (rst_n !== 1'bx) begin
            if (unknown()) unknown_outputs++;
            check(strobe === (!clk && edges >= SETTLE && edges < DONE_EDGE && (edges - SETTLE) % 2 == 0),
                  "strobe only in its slots of the search");
            check(cal_done === (edges >= DONE_EDGE), "cal_done after the six decisions");
            check(!(rx_gate === 1'b1 && cal_done !== 1'b1), "rx_gate low while cal_done is low");
            if (!slept) check(rx_gate === (rx_en && cal_done), "rx_gate follows rx_en after cal_done");
            check(rx_gate === (rx_en && state == AWAKE), "rx_gate follows rx_en only when awake");
            check(pd === (state == ASLEEP), "pd against the reference");
            check(cal_done || hold, "hold high during calibration");
            check(!pd || hold, "hold high while asleep");
            check(hold || rx_rose_after_done, "hold high until an rx_en rise after cal_done");
            check(hold === hold_model, "hold against the reference");

            // latencies in real time
            check(!(pd === 1'b1 && sleep === 1'b0 && $realtime - sleep_fell > 3 * PERIOD),
                  "pd low within three cycles of sleep falling");
            check(!(pd !== 1'b1 && sleep === 1'b1 && cal_done === 1'b1
                    && $realtime - sleep_rose > 3 * PERIOD),
                  "pd high within three cycles of sleep rising after cal_done");
            check(!(rx_gate === 1'b1 && $realtime - sleep_ended < WAKE * PERIOD
                    && $realtime - sleep_rose > 3 * PERIOD),
                  "rx_gate low for WAKE_CYCLES after sleep falls");
            if (edges <= SETTLE) check(trim === 6'd32, "trim at mid-code while settling");
            if (cal_done && !done_before) done_trim = trim;
            else if (cal_done) check(trim === done_trim, "trim stable after cal_done");
            done_before = cal_done;
        end
    end

    // the switch must never be asked to close before calibration has ended
    always @(rx_gate or cal_done)
        #0.001 check(!(rx_gate === 1'b1 && cal_done !== 1'b1), "rx_gate high without cal_done");

    // and it opens with pd
    always @(rx_gate or pd)
        #0.001 check(!(rx_gate === 1'b1 && pd === 1'b1), "rx_gate high with pd");

    always @(trim or strobe or cal_done or rx_gate or hold or pd)
        if (clock_stopped) check(1'b0, "outputs kept while the clock is stopped");

    // stimulus on a rising edge would race the synchroniser against the reference
    always @(rx_en or rst_n or sleep)
        check($time % PERIOD != PERIOD / 2, "stimulus off the rising clock edge");

    task automatic restart(input real offset);
        offset_mv = offset;
        rst_n = 1'b0;
        #20;
        if (unknown()) unknown_outputs++;
        check(trim == 6'd32 && !strobe && !cal_done && !rx_gate && hold && !pd, "reset values");
        @(negedge clk) rst_n = 1'b1;
    endtask

    task automatic finish(output int cycles);
        cycles = 0;
        while (!cal_done && cycles < 80) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        check(cycles <= SETTLE + 16, "cal_done within the settling time and 16 cycles");
        check(trim == 6'(expected_code(offset_mv)), "final code");
    endtask

    task automatic calibrate(input real offset, output int cycles);
        rx_en = 1'b0;
        restart(offset);
        finish(cycles);
    endtask

    // both ends and the middle of the offset range of every code
    task automatic every_code();
        int cycles;
        for (int code = 0; code < 64; code++) begin
            real low = (code - 32) * LSB_MV;
            real probes[3] = '{low + 0.01, low + LSB_MV / 2, low + LSB_MV};
            foreach (probes[i]) begin
                calibrate(probes[i], cycles);
                check(trim == 6'(code), "code reached from its offset");
            end
        end
    endtask

    // reset in both halves of every cycle from settling to after cal_done
    task automatic reset_at_every_cycle();
        int cycles;
        for (int cycle = 0; cycle <= DONE_EDGE + 3; cycle++) begin
            for (int half = 0; half < 2; half++) begin
                rx_en = 1'(half);
                restart(11.3);
                repeat (cycle) @(posedge clk);
                #(25 + 50 * half) rst_n = 1'b0;
                #1 check(trim == 6'd32 && !strobe && !cal_done && !rx_gate && hold && !pd,
                         "reset takes effect at once");

                offset_mv = -7.9;
                #29 rst_n = 1'b1;
                finish(cycles);
                check(cycles == DONE_EDGE, "search restarted and ended after the reset");
            end
        end
    endtask

    // rx_en raised, pulsed for one cycle or dropped in both halves of every cycle
    task automatic receive_at_every_cycle();
        int cycles;
        bit after;
        for (int kind = 0; kind < 3; kind++) begin
            for (int cycle = 0; cycle <= DONE_EDGE + 3; cycle++) begin
                for (int half = 0; half < 2; half++) begin
                    rx_en = (kind == 2);
                    restart(-3.4);
                    repeat (cycle) @(posedge clk);
                    #(25 + 50 * half);
                    after = cal_done;
                    rx_en = (kind != 2);
                    if (kind == 1) #(PERIOD) rx_en = 1'b0;

                    while (!cal_done) @(posedge clk);
                    repeat (6) @(posedge clk);
                    #1 check(hold == !(after && kind != 2), "hold released only by a rise after cal_done");
                    if (kind == 2) begin
                        rx_en = 1'b1;
                        repeat (3) @(posedge clk);
                        #1 check(!hold, "hold released by the next rise");
                    end
                end
            end
        end
    endtask

    // the idle timer restarts on the edge that leaves the synchroniser, two cycles after sampling
    task automatic idle_timer();
        int cycles;
        calibrate(3.1, cycles);

        @(negedge clk) rx_en = 1'b1;
        repeat (2) @(posedge clk);
        #1 check(hold, "hold kept while the rise crosses the synchroniser");
        @(posedge clk);
        #1 check(!hold, "hold released by the first rise after cal_done");

        repeat (IDLE - 1) @(posedge clk);
        #1 check(!hold, "hold low until the idle time");
        @(posedge clk);
        #1 check(hold, "hold raised after exactly the idle time");

        @(negedge clk) rx_en = 1'b0;
        repeat (6) @(posedge clk);
        #1 check(hold, "a falling rx_en keeps hold");
        @(negedge clk) rx_en = 1'b1;
        repeat (3) @(posedge clk);
        #1 check(!hold, "hold released by the next rise");

        repeat (4) begin
            repeat (IDLE - 10) @(posedge clk);
            #1 check(!hold, "edges within the idle time keep hold low");
            @(negedge clk) rx_en = !rx_en;
        end
        repeat (IDLE + 2) @(posedge clk);
        #1 check(!hold, "hold low until the idle time after the last edge");
        @(posedge clk);
        #1 check(hold, "hold raised the idle time after the last edge");
    endtask

    // rx_en toggled at random with an occasional reset, fixed seed
    task automatic random_receive(input int runs);
        int delay;
        repeat (runs) begin
            rx_en = 1'($random(seed));
            restart(($unsigned($random(seed)) % 5001) / 100.0 - 25.0);
            while (edges < DONE_EDGE + 4 * IDLE) begin
                if ($unsigned($random(seed)) % 4 == 0)
                    delay = 1 + $unsigned($random(seed)) % (2 * IDLE * PERIOD);
                else
                    delay = 1 + $unsigned($random(seed)) % (3 * PERIOD);
                #(delay);
                if ($time % PERIOD == PERIOD / 2) #1;

                if ($unsigned($random(seed)) % 40 == 0) begin
                    rst_n = 1'b0;
                    #30;
                    if ($time % PERIOD == PERIOD / 2) #1;
                    rst_n = 1'b1;
                end else begin
                    rx_en = !rx_en;
                end
            end
        end
    endtask

    // rising edges from now until pd is low and until rx_gate is high, after sleep has fallen
    task automatic count_wake(output int to_pd, output int to_gate);
        to_pd = 0;
        to_gate = 0;
        for (int count = 1; count <= WAKE + 8 && to_gate == 0; count++) begin
            @(posedge clk);
            #1;
            if (pd === 1'b0 && to_pd == 0) to_pd = count;
            if (rx_gate === 1'b1) to_gate = count;
        end
    endtask

    // hold clk at a level, just after the free clock has reached it
    task automatic stop_clock(input logic level);
        if (clock_free !== level) @(clock_free);
        #1;
        clock_level = level;
        clock_run = 1'b0;
    endtask

    // run clk again from within its held phase, with sleep falling at the same time
    task automatic start_clock_waking(input int offset);
        do @(clock_free); while (clock_free !== clock_level);
        #(offset);
        clock_stopped = 1'b0;
        clock_run = 1'b1;
        sleep = 1'b0;
    endtask

    // sleep raised in both halves of every cycle of the search, held or for three cycles
    task automatic sleep_during_search();
        int cycles, raised, to_pd, to_gate;
        for (int kind = 0; kind < 2; kind++) begin
            for (int cycle = 0; cycle <= DONE_EDGE + 3; cycle++) begin
                for (int half = 0; half < 2; half++) begin
                    rx_en = 1'(half);
                    restart(-9.1);
                    repeat (cycle) @(posedge clk);
                    #(25 + 50 * half) sleep = 1'b1;
                    raised = edges;
                    if (kind == 1) begin
                        repeat (3) @(posedge clk);
                        #25 sleep = 1'b0;
                    end

                    while (!cal_done) @(posedge clk);
                    #1 check(trim == 6'(expected_code(offset_mv)), "final code under a sleep request");
                    repeat (6) @(posedge clk);
                    if (kind == 0) begin
                        #1 check(pd, "asleep after a request during the search");
                        check(pd_rose_edge == (raised + 3 > DONE_EDGE ? raised + 3 : DONE_EDGE),
                              "pd raised by cal_done or three edges after sleep");
                        #24 sleep = 1'b0;
                        count_wake(to_pd, to_gate);
                        check(to_pd == 3, "pd low on the third rising edge after sleep falls");
                        if (half) check(to_gate == WAKE + 1, "rx_gate free on rising edge WAKE_CYCLES + 1");
                    end
                    repeat (WAKE + 4) @(posedge clk);
                    #1 check(!pd && hold, "awake after the request, hold kept without a rise");
                end
            end
        end
        rx_en = 1'b0;
    endtask

    // reset in both halves of every cycle from a sleep request to the end of the wake, with
    // sleep falling 12 cycles after it rose, and until pd is high with sleep held past the search
    task automatic reset_during_sleep();
        int cycles;
        for (int held = 0; held < 2; held++) begin
            for (int cycle = 0; cycle <= (held ? 6 : 12 + WAKE + 4); cycle++) begin
                for (int half = 0; half < 2; half++) begin
                    calibrate(6.8, cycles);
                    @(negedge clk) rx_en = 1'b1;
                    repeat (4) @(posedge clk);
                    #25 sleep = 1'b1;
                    fork
                        begin
                            repeat (held ? cycle + DONE_EDGE + 8 : 12) @(posedge clk);
                            #25 sleep = 1'b0;
                        end
                        begin
                            repeat (cycle) @(posedge clk);
                            #(15 + 50 * half) rst_n = 1'b0;
                            #1 check(trim == 6'd32 && !strobe && !cal_done && !rx_gate && hold && !pd,
                                     "reset takes effect at once in sleep");
                            offset_mv = 17.2;
                            #29 rst_n = 1'b1;
                            finish(cycles);
                            check(cycles == DONE_EDGE, "search restarted and ended after a reset in sleep");
                            check(pd === 1'(held), "asleep after the new search only with sleep still high");
                        end
                    join
                    repeat (WAKE + 4) @(posedge clk);
                    #1;
                end
            end
        end
        rx_en = 1'b0;
    endtask

    // a frame of rx_en against a sleep of 12 cycles, in every order of their four edges,
    // each run starting awake with hold low
    task automatic sleep_around_frame();
        int cycles;
        calibrate(-1.3, cycles);
        @(negedge clk) rx_en = 1'b1;
        repeat (4) @(posedge clk);
        #1 rx_en = 1'b0;

        for (int width = 0; width < 2; width++) begin
            for (int start = 0; start <= 24 + WAKE + 6; start++) begin
                for (int half = 0; half < 2; half++) begin
                    repeat (4) @(posedge clk);
                    fork
                        begin
                            repeat (12) @(posedge clk);
                            #40 sleep = 1'b1;
                            repeat (12) @(posedge clk);
                            #40 sleep = 1'b0;
                        end
                        begin
                            repeat (start) @(posedge clk);
                            #(10 + 60 * half) rx_en = 1'b1;
                            repeat (width ? 30 : 4) @(posedge clk);
                            #(10 + 60 * half) rx_en = 1'b0;
                        end
                    join

                    repeat (WAKE + 8) @(posedge clk);
                    @(negedge clk) rx_en = 1'b1;
                    repeat (3) @(posedge clk);
                    #1 check(!hold && rx_gate, "next frame after the wake releases hold");
                    rx_en = 1'b0;
                end
            end
        end
    endtask

    // rx_en raised in both halves of every cycle of a wake, where only a rise after the
    // wake has ended releases hold
    task automatic receive_while_waking();
        int cycles;
        for (int cycle = 1; cycle <= WAKE + 3; cycle++) begin
            for (int half = 0; half < 2; half++) begin
                calibrate(-6.6, cycles);
                @(negedge clk) rx_en = 1'b1;
                repeat (4) @(posedge clk);
                #1 rx_en = 1'b0;
                #24 sleep = 1'b1;
                repeat (6) @(posedge clk);
                #25 sleep = 1'b0;

                repeat (cycle) @(posedge clk);
                #(25 + 50 * half) rx_en = 1'b1;
                repeat (WAKE + 8 - cycle) @(posedge clk);
                #1 check(rx_gate && hold == (cycle <= WAKE), "hold released only by a rise after the wake");
                rx_en = 1'b0;
            end
        end
    endtask

    // a sleep longer than the idle time, entered part-way through it and after it
    task automatic idle_against_sleep();
        int cycles, to_pd, to_gate;
        calibrate(12.5, cycles);
        @(negedge clk) rx_en = 1'b1;
        repeat (3) @(posedge clk);
        #1 check(!hold, "hold released before the sleep");

        repeat (IDLE - 10) @(posedge clk);
        #24 sleep = 1'b1;
        repeat (3) @(posedge clk);
        #1 check(pd && hold && !rx_gate, "asleep with rx_en high");
        repeat (4 * IDLE) @(posedge clk);
        #1 check(pd && hold && !rx_gate, "still asleep after four idle times");

        // rx_en high all through, so rx_gate follows at once and hold waits for a rise
        #24 sleep = 1'b0;
        count_wake(to_pd, to_gate);
        check(to_pd == 3 && to_gate == WAKE + 1, "wake latency with rx_en high");
        $display("wake: pd falls on rising edge %0d, rx_gate follows rx_en from rising edge %0d",
                 to_pd, to_gate);
        repeat (3 * IDLE) @(posedge clk);
        #1 check(hold && rx_gate, "hold kept without a rise after the wake");

        @(negedge clk) rx_en = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk) rx_en = 1'b1;
        repeat (2) @(posedge clk);
        #1 check(hold, "hold kept while the rise crosses the synchroniser");
        @(posedge clk);
        #1 check(!hold, "hold released by the first rise after the wake");
        repeat (IDLE - 1) @(posedge clk);
        #1 check(!hold, "hold low until the idle time after the wake");
        @(posedge clk);
        #1 check(hold, "hold raised after exactly the idle time after the wake");

        // asleep with hold already raised by the idle timer
        repeat (2 * IDLE) @(posedge clk);
        #24 sleep = 1'b1;
        repeat (3 * IDLE) @(posedge clk);
        #24 sleep = 1'b0;
        count_wake(to_pd, to_gate);
        check(to_pd == 3 && to_gate == WAKE + 1 && hold, "wake after an idle");
        @(negedge clk) rx_en = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk) rx_en = 1'b1;
        repeat (3) @(posedge clk);
        #1 check(!hold, "hold released by a rise after the wake");

        // a long idle raises hold and nothing else
        @(negedge clk) rx_en = 1'b0;
        repeat (20 * IDLE) @(posedge clk);
        #1 check(!pd && hold && cal_done, "a long idle raises hold only");
    endtask

    // clk held at either level once pd is high, and run again as sleep falls
    task automatic clock_stopped_in_sleep();
        int cycles, to_pd, to_gate;
        logic [10:0] outputs;
        for (int level = 0; level < 2; level++) begin
            for (int offset = 1; offset < PERIOD / 2; offset += 24) begin
                for (int receive = 0; receive < 2; receive++) begin
                    calibrate(-20.6, cycles);
                    @(negedge clk) rx_en = 1'b1;
                    repeat (4) @(posedge clk);
                    #25 sleep = 1'b1;
                    @(posedge pd);
                    stop_clock(1'(level));
                    clock_stopped = 1'b1;
                    outputs = {trim, strobe, cal_done, rx_gate, hold, pd};

                    // 0.5 ms stopped, with rx_en and cmp moving
                    repeat (4) begin
                        #(1000 * PERIOD) rx_en = !rx_en;
                        cmp = !cmp;
                    end
                    rx_en = 1'(receive);
                    #(1000 * PERIOD);
                    check({trim, strobe, cal_done, rx_gate, hold, pd} === outputs,
                          "outputs kept after 0.5 ms with the clock stopped");

                    start_clock_waking(offset);
                    count_wake(to_pd, to_gate);
                    check(to_pd == 3, "pd low on the third rising edge after the clock runs again");
                    if (receive)
                        check(to_gate == WAKE + 1, "rx_gate free on rising edge WAKE_CYCLES + 1 after the clock runs again");
                    repeat (WAKE + 4) @(posedge clk);
                    @(negedge clk) rx_en = 1'b0;
                    repeat (4) @(posedge clk);
                    @(negedge clk) rx_en = 1'b1;
                    repeat (3) @(posedge clk);
                    #1 check(!hold && rx_gate, "frame after a wake from a stopped clock");
                    rx_en = 1'b0;
                end
            end
        end

        // reset with the clock stopped: pd falls at once and the search runs when the clock does
        calibrate(4.4, cycles);
        @(negedge clk) sleep = 1'b1;
        @(posedge pd);
        stop_clock(1'b0);
        clock_stopped = 1'b1;
        #(100 * PERIOD);
        clock_stopped = 1'b0;
        rst_n = 1'b0;
        #1 check(trim == 6'd32 && !strobe && !cal_done && !rx_gate && hold && !pd,
                 "reset with the clock stopped");
        #(100 * PERIOD);
        do @(clock_free); while (clock_free !== clock_level);
        #25 clock_run = 1'b1;
        offset_mv = -15.5;
        @(negedge clk) rst_n = 1'b1;
        finish(cycles);
        check(cycles == DONE_EDGE && pd, "search after the reset, then asleep again");
        @(posedge clk);
        stop_clock(1'b1);
        clock_stopped = 1'b1;
        #(100 * PERIOD);
        start_clock_waking(PERIOD / 2 - 1);
        count_wake(to_pd, to_gate);
        check(to_pd == 3, "pd low on the third rising edge after the reset and sleep");
        repeat (WAKE + 4) @(posedge clk);
        #1;
    endtask

    // rx_en and sleep toggled at random with an occasional reset, fixed seed
    task automatic random_sleep(input int runs);
        int delay, pick;
        repeat (runs) begin
            rx_en = 1'($random(seed));
            sleep = 1'($random(seed));
            restart(($unsigned($random(seed)) % 5001) / 100.0 - 25.0);
            while (edges < DONE_EDGE + 10 * IDLE) begin
                if ($unsigned($random(seed)) % 4 == 0)
                    delay = 1 + $unsigned($random(seed)) % (2 * WAKE * PERIOD);
                else
                    delay = 1 + $unsigned($random(seed)) % (3 * PERIOD);
                #(delay);
                if ($time % PERIOD == PERIOD / 2) #1;

                pick = $unsigned($random(seed)) % 40;
                if (pick == 0) begin
                    rst_n = 1'b0;
                    #30;
                    if ($time % PERIOD == PERIOD / 2) #1;
                    rst_n = 1'b1;
                end else if (pick < 16) begin
                    sleep = !sleep;
                end else begin
                    rx_en = !rx_en;
                end
            end
        end
        sleep = 1'b0;
        rx_en = 1'b0;
    endtask

    int cycles;
    real offsets[] = '{-25.0, -12.3, -0.2, 0.2, 3.1, 19.4, 25.0};

    initial begin

        foreach (offsets[i]) begin
            calibrate(offsets[i], cycles);
            $display("offset %6.2f mV: trim %0d after %0d cycles", offsets[i], trim, cycles);
        end

        // hold and rx_gate around the first receive
        repeat (5) @(posedge clk);
        #1 check(hold && !rx_gate, "hold high until the first receive");
        rx_en = 1'b1;
        #1 check(rx_gate, "rx_gate follows rx_en at once");
        repeat (4) @(posedge clk);
        #1 check(!hold, "hold released after the first receive");

        // idle timer
        repeat (IDLE + 4) @(posedge clk);
        #1 check(hold, "hold raised after the idle time");
        rx_en = 1'b0;
        repeat (4) @(posedge clk);
        #1 rx_en = 1'b1;
        repeat (4) @(posedge clk);
        #1 check(!hold, "hold released again");

        every_code();
        reset_at_every_cycle();
        receive_at_every_cycle();
        idle_timer();
        random_receive(20);
        sleep_during_search();
        reset_during_sleep();
        sleep_around_frame();
        receive_while_waking();
        idle_against_sleep();
        clock_stopped_in_sleep();
        random_sleep(10);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
