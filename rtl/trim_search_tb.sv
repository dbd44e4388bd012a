`timescale 1ns / 1ps

module trim_search_tb;

    localparam int ENTRY_WAIT = 84;
    localparam int ZERO_WAIT = 12;
    localparam int STEP_WAIT = 8;
    localparam int FINE_WAIT = 7;
    localparam int FINE_TOP = 26;
    localparam int CONFIRM_WAIT = 6;
    localparam real PERIOD = 100.0;
    localparam int RANDOM_CASES = 60;
    localparam int CASE_CLOCKS = 900;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic cmp = 1'b0;
    logic trim, sel, busy, done, sdo;
    logic [4:0] code;

    logic preset_sel = 1'b0;
    logic [4:0] preset_code = '0;
    logic tester_sel, tester_sat;
    logic [4:0] tester_code;
    logic force_fuse = 1'b0;
    logic forced_sel = 1'b0;
    logic [4:0] forced_code = '0;
    wire fuse_sel = force_fuse ? forced_sel : tester_sel;
    wire [4:0] fuse_code = force_fuse ? forced_code : tester_code;

    int failures = 0;
    int seed = 20240611;

    always #(PERIOD / 2) clk = ~clk;

    trim_search #(
        .ENTRY_WAIT(ENTRY_WAIT),
        .ZERO_WAIT(ZERO_WAIT),
        .STEP_WAIT(STEP_WAIT),
        .FINE_WAIT(FINE_WAIT),
        .FINE_TOP(FINE_TOP),
        .CONFIRM_WAIT(CONFIRM_WAIT)
    ) search (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp),
        .fuse_sel(fuse_sel),
        .fuse_code(fuse_code),
        .trim(trim),
        .sel(sel),
        .code(code),
        .busy(busy),
        .done(done),
        .sdo(sdo)
    );

    fuse_tester tester (
        .clk(clk),
        .rst_n(rst_n),
        .done(done),
        .sdo(sdo),
        .preset_sel(preset_sel),
        .preset_code(preset_code),
        .fuse_sel(tester_sel),
        .fuse_code(tester_code),
        .sat(tester_sat)
    );

    // comparator model, input shorted, trip in mV
    real offset_mv = 0.0;
    real hyst_mv = 2.0;
    real ring_mv = 0.0;
    real ring_tau_ns = 810.0;
    real entry_time = 0.0;
    real glitch_mv = 0.0;
    real table_b[32];
    real table_a[32];
    logic state = 1'b0;
    logic glitch_armed = 1'b0;

    // the well settles on its tap, so the trip follows a code change with well_tau_ns; zero tau is instant
    real well_tau_ns = 0.0;
    real trip_now = 0.0;

    // a small overdrive resolves after resolve_tau_ns * ln(resolve_mv / overdrive); zero tau is instant
    real resolve_tau_ns = 0.0;
    real resolve_mv = 1.0;
    logic pending = 1'b0;
    real pending_since = 0.0;

    // a ring at one code: glitch_high_mv for glitch_high_ns, then -glitch_high_mv for glitch_low_ns
    logic ring_armed = 1'b0;
    logic ring_sel = 1'b0;
    logic [4:0] ring_code = '0;
    real glitch_high_mv = 5.0;
    real glitch_high_ns = 700.0;
    real glitch_low_ns = 200.0;

    function automatic real uniform();
        return real'($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    function automatic real trip_mv(input logic well_b, input logic [4:0] value);
        return well_b ? offset_mv + table_b[value] : offset_mv - table_a[value];
    endfunction

    function automatic real input_mv();
        real t;
        t = $realtime - entry_time;
        return glitch_mv + ring_mv * $exp(-t / ring_tau_ns) * $sin(6.283185307 * t / 1000.0);
    endfunction

    always @(posedge trim) entry_time = $realtime;

    function automatic real resolve_ns(input real overdrive);
        if (resolve_tau_ns <= 0.0) return 0.0;
        if (overdrive <= 1e-6) return 1e9;
        return (overdrive >= resolve_mv) ? 0.0 : resolve_tau_ns * $ln(resolve_mv / overdrive);
    endfunction

    always #5 begin
        real vin, trip;
        vin = input_mv();
        trip = trip_mv(sel, code);
        if (well_tau_ns > 0.0) begin
            trip_now = trip + (trip_now - trip) * $exp(-5.0 / well_tau_ns);
            trip = trip_now;
        end else begin
            trip_now = trip;
        end
        if (!state && vin >= trip) begin
            if (!pending) begin
                pending = 1'b1;
                pending_since = $realtime;
            end
            if ($realtime - pending_since >= resolve_ns(vin - trip)) state = 1'b1;
        end else begin
            pending = 1'b0;
            if (state && vin <= trip - hyst_mv) state = 1'b0;
        end
        cmp <= #20 state;
    end

    // noise-latched high read at code 0
    always @(posedge clk) begin
        if (glitch_armed && trim && code == 5'd0) begin
            glitch_armed = 1'b0;
            #10 glitch_mv = 5.0;
            #50 glitch_mv = 0.0;
        end
    end

    always @(posedge clk) begin
        if (ring_armed && trim && sel == ring_sel && code == ring_code) begin
            ring_armed = 1'b0;
            #10 glitch_mv = glitch_high_mv;
            #(glitch_high_ns) glitch_mv = -glitch_high_mv;
            #(glitch_low_ns) glitch_mv = 0.0;
        end
    end

    // unknown outputs once reset has been applied
    logic reset_seen = 1'b0;
    always @(negedge rst_n) reset_seen = 1'b1;
    always @(negedge clk) begin
        if (reset_seen && ^{trim, sel, code, busy, done, sdo} === 1'bx) begin
            failures++;
            $display("unknown output at %0t: trim %b sel %b code %b busy %b done %b sdo %b",
                     $time, trim, sel, code, busy, done, sdo);
        end
    end

    // while searching, a code change only adds bits or only clears them, and the well changes at code 0
    logic       last_sel;
    logic [4:0] last_code;
    always @(posedge clk) begin
        last_sel <= sel;
        last_code <= code;
        if (trim && reset_seen && last_sel !== 1'bx) begin
            if ((code & last_code) != code && (code | last_code) != code) begin
                failures++;
                $display("code step %0d to %0d at %0t both adds and clears bits", last_code, code, $time);
            end
            if (sel != last_sel && (code != 5'd0 || last_code != 5'd0)) begin
                failures++;
                $display("well changed at code %0d to %0d at %0t", last_code, code, $time);
            end
        end
    end

    task automatic check(input logic ok, input string what);
        if (!ok) begin
            failures++;
            $display("fail at %0t: %s", $time, what);
        end
    endtask

    // steps at the comparator as the string grades them: even on the steepest die to code 19, even on the
    // flattest to the top fine code, then five coarse
    function automatic real step_mv(input int value);
        if (value <= 19) return 0.65 + 0.15 * uniform();
        if (value <= FINE_TOP) return 1.00 + 0.20 * uniform();
        return 1.60 + 0.35 * uniform();
    endfunction

    task automatic draw_tables();
        table_b[0] = 0.0;
        table_a[0] = 0.0;
        for (int i = 1; i < 32; i++) begin
            table_b[i] = table_b[i-1] + step_mv(i);
            table_a[i] = table_a[i-1] + step_mv(i);
        end
    endtask

    // start, capture the frame, check the handshake and the tester
    task automatic run_search(output logic found_sel, output logic [4:0] found_code,
                              output logic found_sat, output int entry_clocks,
                              input logic hold_start);
        logic [6:0] frame;
        int bits, clocks;
        realtime busy_time, done_time;
        frame = '0;
        bits = 0;
        clocks = 0;
        busy_time = 0;
        done_time = 0;
        @(negedge clk) start = 1'b1;
        wait (busy === 1'b1);
        busy_time = $realtime;
        if (!hold_start) begin
            @(negedge clk) start = 1'b0;
        end
        while (busy === 1'b1 && clocks < CASE_CLOCKS) begin
            @(posedge clk);
            clocks++;
            if (done === 1'b1) begin
                if (bits == 0) done_time = $realtime;
                frame = {frame[5:0], sdo};
                bits++;
                if (bits == 1) begin
                    check(trim === 1'b1 && sel === sdo, "sel on the pins during the frame");
                end
            end
        end
        check(clocks < CASE_CLOCKS, "search ends");
        check(bits == 7, $sformatf("done high for %0d clocks", bits));
        {found_sel, found_code, found_sat} = frame;
        // done rose one clock before the first clock that saw it
        entry_clocks = int'((done_time - busy_time) / PERIOD) - 1;
        @(negedge clk);
        check(trim === 1'b0 && busy === 1'b0 && done === 1'b0 && sdo === 1'b0, "idle after the frame");
        check(tester_sel === found_sel && tester_code === found_code && tester_sat === found_sat,
              "tester holds the frame");
        check(sel === tester_sel && code === tester_code, "fuse pins pass through after the search");
    endtask

    // region of the offset decides the result
    task automatic judge(input logic found_sel, input logic [4:0] found_code, input logic found_sat,
                         input string name);
        real residual, next;
        string got;
        got = $sformatf("%s: offset %.3f mV hyst %.2f gives sel %0d code %0d sat %0d",
                        name, offset_mv, hyst_mv, found_sel, found_code, found_sat);
        if (offset_mv <= -table_b[31] + hyst_mv) begin
            check(found_sel && found_code == 5'd31 && found_sat, {got, ", want B/31 sat"});
        end else if (offset_mv > table_a[31]) begin
            check(!found_sel && found_code == 5'd31 && found_sat, {got, ", want A/31 sat"});
        end else if (offset_mv <= 0.0) begin
            residual = offset_mv + table_b[found_code];
            next = (found_code < 5'd31) ? offset_mv + table_b[found_code + 1] : 1.0;
            check(found_sel && !found_sat && residual <= 0.0 && next > 0.0,
                  $sformatf("%s, residual %.3f mV", got, residual));
        end else begin
            residual = offset_mv - table_a[found_code];
            next = (found_code > 5'd0) ? offset_mv - table_a[found_code - 1] : -1.0;
            check(!found_sel && !found_sat && residual <= 0.0 && next > 0.0,
                  $sformatf("%s, residual %.3f mV", got, residual));
        end
    endtask

    // a high glitch when the search first sets the given well and code, which must not stop it there
    task automatic ring_case(input real offset, input logic well, input logic [4:0] at_code, input string name);
        logic found_sel;
        logic [4:0] found_code;
        logic found_sat;
        int clocks;
        offset_mv = offset;
        ring_sel = well;
        ring_code = at_code;
        ring_armed = 1'b1;
        run_search(found_sel, found_code, found_sat, clocks, 1'b0);
        check(!ring_armed, {name, " fired"});
        judge(found_sel, found_code, found_sat, name);
    endtask

    // offsets within a read's dead band of a code's trip are left to the directed cases
    function automatic logic near_edge(input real value);
        real edges[4];
        real band;
        edges = '{-table_b[31], -table_b[31] + hyst_mv, 0.0, table_a[31]};
        foreach (edges[i]) begin
            if (value > edges[i] - 0.3 && value < edges[i] + 0.3) return 1'b1;
        end
        for (int i = 1; i < 32; i++) begin
            band = (i <= FINE_TOP) ? 0.10 : 0.25;
            if (value > table_a[i] - band && value < table_a[i] + 0.01) return 1'b1;
            if (value > -table_b[i] - band && value < -table_b[i] + 0.01) return 1'b1;
        end
        return 1'b0;
    endfunction

    logic found_sel, found_sat;
    logic [4:0] found_code;
    int entry_clocks;

    initial begin
        draw_tables();
        $display("well B full code %.2f mV, well A full code %.2f mV", table_b[31], table_a[31]);

        // reset
        preset_sel = 1'b1;
        preset_code = 5'd19;
        repeat (5) @(negedge clk);
        check({trim, sel, code, busy, done, sdo} === '0, "outputs low in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(sel === 1'b1 && code === 5'd19 && trim === 1'b0, "tester preset reaches the pins");

        // fuse pass-through
        force_fuse = 1'b1;
        for (int i = 0; i < 8; i++) begin
            forced_sel = $random(seed);
            forced_code = $random(seed);
            @(negedge clk);
            check(sel === forced_sel && code === forced_code && trim === 1'b0 && busy === 1'b0
                  && done === 1'b0 && sdo === 1'b0, "fuse pass-through when idle");
        end
        force_fuse = 1'b0;

        // beyond the B range stops at the B/31 check
        offset_mv = -30.0;
        hyst_mv = 2.0;
        ring_mv = 450.0;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "beyond B");
        check(entry_clocks == ENTRY_WAIT + CONFIRM_WAIT,
              $sformatf("beyond B ends after entry and its confirm, %0d clocks", entry_clocks));

        // within the hysteresis of the B end, output low at entry
        ring_mv = 0.0;
        state = 1'b0;
        offset_mv = -table_b[31] + 0.5 * hyst_mv;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "B end band");

        // beyond the A range
        offset_mv = 30.0;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "beyond A");

        // B/0 without a rise after a noise-latched high at code 0
        offset_mv = 0.4;
        glitch_armed = 1'b1;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        check(found_sel && found_code == 5'd0 && !found_sat,
              $sformatf("B/0 end: sel %0d code %0d sat %0d, want B/0 sat clear",
                        found_sel, found_code, found_sat));

        // rise at B/0
        offset_mv = -0.1;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "B/0 rise");

        // slow reads: a small overdrive at code 0 and at a fine code
        resolve_tau_ns = 100.0;
        hyst_mv = 2.0;
        offset_mv = -0.02;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "slow read at code 0");
        offset_mv = table_a[5] - 0.08;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "slow read at A/5");
        offset_mv = -table_b[3] + 0.08;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "slow read at B/3");

        // beyond the fine codes of well B
        offset_mv = -table_b[29] - 0.2;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "coarse B");
        offset_mv = -table_b[FINE_TOP] - 0.2;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "first coarse B");

        // either side of the middle fine code of well B
        offset_mv = -table_b[FINE_TOP - 2] - 0.2;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "B above the middle");
        offset_mv = -table_b[FINE_TOP / 2] - 0.2;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "B next above the middle");
        offset_mv = -table_b[FINE_TOP / 2] + 0.2;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "B at the middle");
        offset_mv = -table_b[2] - 0.2;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "B below the middle");

        // every code of each well just past its trip, read slowly: the overdrive resolves within a fine read
        // and within a coarse one, and the search must stop exactly there
        resolve_tau_ns = 100.0;
        hyst_mv = 2.0;
        for (int i = 1; i < 32; i++) begin
            offset_mv = table_a[i] - ((i <= FINE_TOP) ? 0.08 : 0.2);
            run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
            judge(found_sel, found_code, found_sat, $sformatf("slow read at A/%0d", i));
            check(found_sel == 1'b0 && found_code == 5'(i), $sformatf("slow read stops at A/%0d", i));
        end
        for (int i = 0; i < 31; i++) begin
            offset_mv = -table_b[i] - ((i <= FINE_TOP) ? 0.08 : 0.2);
            run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
            judge(found_sel, found_code, found_sat, $sformatf("slow read at B/%0d", i));
            // within the hysteresis of the B end the search stops with sat, which judge checks
            if (offset_mv > -table_b[31] + hyst_mv) begin
                check(found_sel == 1'b1 && found_code == 5'(i), $sformatf("slow read stops at B/%0d", i));
            end
        end
        resolve_tau_ns = 0.0;

        // the same with the well settling on each tap at the circuit's rate: every read, and the reads after
        // well B's jumps above all, must wait for a small overdrive to appear
        well_tau_ns = 110.0;
        for (int i = 1; i < 32; i++) begin
            offset_mv = table_a[i] - 0.05;
            run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
            judge(found_sel, found_code, found_sat, $sformatf("settling read at A/%0d", i));
            check(found_sel == 1'b0 && found_code == 5'(i), $sformatf("settling read stops at A/%0d", i));
        end
        for (int i = 0; i < 31; i++) begin
            offset_mv = -table_b[i] - 0.05;
            run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
            judge(found_sel, found_code, found_sat, $sformatf("settling read at B/%0d", i));
            if (offset_mv > -table_b[31] + hyst_mv) begin
                check(found_sel == 1'b1 && found_code == 5'(i), $sformatf("settling read stops at B/%0d", i));
            end
        end
        well_tau_ns = 0.0;

        // a ring that has gone by the confirm read does not stop the search
        ring_case(table_a[9] - 0.1, 1'b0, 5'd4, "ring on well A");
        ring_case(-table_b[2] - 0.1, 1'b1, 5'd4, "ring on well B");

        // a ring at entry does not end the search with sat
        glitch_high_mv = 30.0;
        glitch_high_ns = (ENTRY_WAIT - 1) * PERIOD;
        ring_case(2.0, 1'b1, 5'd31, "ring at entry");
        glitch_high_mv = 5.0;
        glitch_high_ns = 700.0;

        // random offsets on both wells
        for (int n = 0; n < RANDOM_CASES; n++) begin
            hyst_mv = 1.0 + 2.0 * uniform();
            resolve_tau_ns = (n % 3) ? 100.0 : 0.0;
            well_tau_ns = (n % 3) ? 0.0 : 110.0;
            ring_mv = (n % 2) ? 450.0 : 0.0;
            ring_tau_ns = 640.0 + 170.0 * uniform();
            state = $random(seed);
            do offset_mv = -32.0 + 64.0 * uniform(); while (near_edge(offset_mv));
            run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
            judge(found_sel, found_code, found_sat, $sformatf("random %0d", n));
        end

        // a start held high does not restart
        resolve_tau_ns = 0.0;
        well_tau_ns = 0.0;
        offset_mv = 5.0;
        ring_mv = 0.0;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b1);
        judge(found_sel, found_code, found_sat, "held start");
        repeat (300) begin
            @(negedge clk);
            if (busy !== 1'b0) break;
        end
        check(busy === 1'b0 && trim === 1'b0, "held start does not restart");
        @(negedge clk) start = 1'b0;

        // reset during a search
        offset_mv = 20.0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (ENTRY_WAIT + 10 * STEP_WAIT) @(negedge clk);
        check(busy === 1'b1 && sel === 1'b0 && code > 5'd0, "search on well A before reset");
        rst_n = 1'b0;
        #1;
        check({trim, sel, code, busy, done, sdo} === '0, "outputs low at once in reset");
        repeat (3) @(negedge clk);
        check({trim, sel, code, busy, done, sdo} === '0, "outputs held low in reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check(sel === preset_sel && code === preset_code && busy === 1'b0, "idle on the presets after reset");
        offset_mv = -12.0;
        run_search(found_sel, found_code, found_sat, entry_clocks, 1'b0);
        judge(found_sel, found_code, found_sat, "after reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
