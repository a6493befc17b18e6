// Self-checking testbench of scan_logic with a behavioural window comparator
`timescale 1ns / 1ps

module scan_logic_tb;

    localparam realtime PERIOD = 1000.0;
    localparam realtime SETTLE = 100.0;
    localparam realtime DECISION_TIME = 20.0;
    localparam realtime EDGE_TOLERANCE = 5.0;
    localparam int MAX_CYCLES = 30000;
    localparam int SETTLE_CYCLES = 150;
    localparam int DIM_CYCLES = 4000;
    localparam int MESSAGE_LIMIT = 20;

    // clock and stimulus
    logic clk_root = 1'b0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic awake = 1'b1;
    logic dim = 1'b0;
    realtime capture_delay = 0.0;
    bit clock_run = 1'b1;

    logic [31:0] sel, selb;
    logic read_even, read_odd, strobe, pd, flag_p, flag_n, valid, busy;
    logic pwr_en;

    // power down as the analog forms it
    assign pd = ~pwr_en;
    logic [4:0] pix;
    logic [1:0] mode;
    logic up, dn;

    localparam logic [1:0] SLEEP = 2'b00, WAKE = 2'b01, SCAN = 2'b10;

    int failures = 0;
    int cycles = 0;

    // awake, dim and pd as sampled on each rising edge
    // pd must follow awake on the second rising edge that samples it, and every strobe must come
    // at least SETTLE_CYCLES edges after the last edge that saw pd high, or DIM_CYCLES if dim has
    // been high on every edge since then.
    int awake_high_edges = 0;
    int awake_low_edges = 0;
    int powered_edges = 0;
    bit dim_whole_count = 1'b0;

    always @(posedge clk) begin
        awake_high_edges = (awake === 1'b1 && rst_n === 1'b1) ? awake_high_edges + 1 : 0;
        awake_low_edges  = (awake === 1'b0) ? awake_low_edges + 1 : 0;
        powered_edges    = (pd === 1'b0) ? powered_edges + 1 : 0;
        dim_whole_count  = (pd === 1'b0) ? dim_whole_count && dim === 1'b1 : dim === 1'b1;
    end

    // The logic's clock lags the root clock by capture_delay. Clearing clock_run stops the root clock
    // at its level, and setting it again restarts it in the same phase.
    always #(PERIOD / 2) if (clock_run) clk_root = ~clk_root;
    always @(clk_root) clk <= #(capture_delay) clk_root;

    scan_logic #(.SETTLE_CYCLES(SETTLE_CYCLES), .DIM_CYCLES(DIM_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .awake(awake), .dim(dim), .up(up), .dn(dn),
        .sel(sel), .selb(selb), .read_even(read_even), .read_odd(read_odd),
        .strobe(strobe), .pwr_en(pwr_en), .flag_p(flag_p), .flag_n(flag_n),
        .pix(pix), .valid(valid), .busy(busy), .mode(mode)
    );

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            if (failures <= MESSAGE_LIMIT)
                $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // The selects that pixel k is read with: pixel k and the next one joined, k's half-line read
    function automatic logic [33:0] read_pattern(input int k);
        int next = (k + 1) % 32;
        return {(32'd1 << k) | (32'd1 << next), k % 2 == 0, k % 2 == 1};
    endfunction

    // The pixel read, or -1 if the selects match no pixel's pattern
    function automatic int selected_pixel();
        int found = -1;
        for (int k = 0; k < 32; k++)
            if ({sel, read_even, read_odd} === read_pattern(k)) found = k;
        return found;
    endfunction

    // window comparator model
    // Each StrongARM resolves DECISION_TIME after its strobe rises and precharges when the strobe
    // ends at the root clock edge, up to capture_delay before the logic samples. The set-reset latch
    // behind it holds the decision until the next strobe. With window_latch cleared the raw StrongARM
    // outputs reach the logic, which shows that the late-capture cases sample after the precharge.
    logic [31:0] up_pattern = '0, dn_pattern = '0;
    bit window_latch = 1'b1;
    logic raw_up = 1'b0, raw_dn = 1'b0;
    logic held_up = 1'b0, held_dn = 1'b0;
    wire window_strobe = strobe & ~clk_root;

    always @(posedge window_strobe) begin
        int k;
        #(DECISION_TIME);
        k = selected_pixel();
        if (window_strobe === 1'b1 && k >= 0) begin
            raw_up = up_pattern[k];
            raw_dn = dn_pattern[k];
            held_up = raw_up;
            held_dn = raw_dn;
        end
    end

    always @(negedge window_strobe) begin
        raw_up = 1'b0;
        raw_dn = 1'b0;
    end

    assign up = window_latch ? held_up : raw_up;
    assign dn = window_latch ? held_dn : raw_dn;

    // select and strobe monitors
    realtime last_rise = 0.0, last_fall = 0.0;
    int strobe_pulses = 0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(posedge strobe) begin
        strobe_pulses++;
        check(busy === 1'b1 && mode === SCAN, "strobe rose outside a scan");
        check(powered_edges >= (dim_whole_count ? DIM_CYCLES : SETTLE_CYCLES),
              $sformatf("strobe %0d edges after pd was last high, not %0d", powered_edges,
                        dim_whole_count ? DIM_CYCLES : SETTLE_CYCLES));
        check($realtime - last_fall <= EDGE_TOLERANCE && clk === 1'b0,
              "strobe rose away from a falling clock edge");
    end

    always @(negedge strobe)
        check($realtime - last_rise <= EDGE_TOLERANCE,
              "strobe fell away from a rising clock edge");

    always @(sel or read_odd)
        check(strobe !== 1'b1, "select changed while the strobe was high");

    // Sample every 50 ns, away from every clock edge
    initial begin
        #25;
        forever begin
            if ($realtime - last_rise > EDGE_TOLERANCE && $realtime - last_fall > EDGE_TOLERANCE
                && rst_n === 1'b1) begin
                check(selected_pixel() >= 0, $sformatf("selects %b, read_even %b, read_odd %b read no pixel",
                                                       sel, read_even, read_odd));
                check(selb === ~sel, "selb is not the complement of sel");
                if (clk === 1'b1)
                    check(strobe === 1'b0, "strobe high in the first half-cycle");
                if (busy !== 1'b1)
                    check(strobe === 1'b0, "strobe high between scans");
                if (busy !== 1'b1) begin
                    check(selected_pixel() == 0, "pixel 0 not read between scans");
                    check(valid === 1'b0, "valid with busy low");
                end
                check(mode === SLEEP || mode === WAKE || mode === SCAN, $sformatf("mode %b", mode));
                check(busy === (mode !== SLEEP), "busy does not follow the mode");
                if (mode !== SLEEP || awake_high_edges >= 2)
                    check(pd === 1'b0, "pd high while awake");
                if (mode === SLEEP && awake_low_edges >= 2)
                    check(pd === 1'b1, "pd low in sleep with awake low");
                if (mode === WAKE)
                    check(strobe === 1'b0 && valid === 1'b0 && selected_pixel() == 0,
                          "strobe, valid or a select other than pixel 0 during the settle count");
            end
            #50;
        end
    end

    always @(posedge clk_root) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            $display("testbench ran past %0d cycles", MAX_CYCLES);
            $fatal(1);
        end
    end

    // gated clock monitor
    // After start falls, the gated clock runs for up to three more rising edges.
    int gated_edges = 0;
    int start_low_edges = 0;

    always @(posedge dut.clk_gated) gated_edges++;
    always @(posedge clk) start_low_edges = (start === 1'b0) ? start_low_edges + 1 : 0;

    // steps
    task automatic next_cycle();
        @(posedge clk);
        #(SETTLE);
    endtask

    task automatic idle(input int count);
        repeat (count) begin
            int edges_before = gated_edges;
            next_cycle();
            check(busy === 1'b0, "busy between scans");
            check(mode === SLEEP, "mode not SLEEP between scans");
            if (awake_low_edges >= 2)
                check(pd === 1'b1, "pd not high between scans");
            if (awake_high_edges >= 2)
                check(pd === 1'b0, "pd high between scans with awake high");
            check(valid === 1'b0, "valid between scans");
            check(selected_pixel() == 0, "pixel 0 not read between scans");
            if (start_low_edges > 3 && awake_low_edges > 3)
                check(gated_edges == edges_before, "clock not gated between scans");
        end
    endtask

    task automatic pulse_start(input int width);
        @(negedge clk_root);
        start = 1'b1;
        repeat (width) @(negedge clk_root);
        start = 1'b0;
    endtask

    // Cycles that a start taken now waits in WAKE, for a line that is either asleep or powered by
    // an awake that has stayed high since it rose
    function automatic int settle_left(input int count_cycles = SETTLE_CYCLES);
        int left = count_cycles + 2 - awake_high_edges;
        return left > count_cycles ? count_cycles : left < 0 ? 0 : left;
    endfunction

    // One scan from a start pulse of the given width, checked cycle by cycle. A negative wait
    // expects the cycles in WAKE that settle_left gives for a count of count_cycles.
    task automatic scan(input logic [31:0] up_bits, input logic [31:0] dn_bits,
                        input int start_width, input string name, input bit precharged = 1'b0,
                        input int wait_cycles = -1, input int count_cycles = SETTLE_CYCLES);
        int waited = 0;
        int first_failures = failures;
        logic [31:0] expected_up = precharged ? '0 : up_bits;
        logic [31:0] expected_dn = precharged ? '0 : dn_bits;
        up_pattern = up_bits;
        dn_pattern = dn_bits;

        fork
            pulse_start(start_width);
        join_none

        // settle count and first select
        // The start takes three rising edges through the synchroniser. The rest of the settle
        // count follows in WAKE with pd low, SETTLE_CYCLES edges from asleep.
        do begin
            next_cycle();
            waited++;
        end while (busy !== 1'b1 && waited < 6);
        check(busy === 1'b1, {name, ": start was not taken"});
        if (busy !== 1'b1) return;
        check(waited == 3, $sformatf("%s: start taken %0d edges after it, not 3", name, waited));
        check(pd === 1'b0, {name, ": pd still high once the start is taken"});
        if (wait_cycles < 0)
            wait_cycles = settle_left(count_cycles);
        if (wait_cycles > 0) begin
            int counted = 0;
            check(mode === WAKE, $sformatf("%s: mode %b after start, not WAKE", name, mode));
            while (mode === WAKE && counted < DIM_CYCLES + 4) begin
                next_cycle();
                counted++;
            end
            check(counted == wait_cycles,
                  $sformatf("%s: %0d cycles in WAKE, not %0d", name, counted, wait_cycles));
        end
        check(mode === SCAN, $sformatf("%s: mode %b at the first select, not SCAN", name, mode));
        strobe_pulses = 0;

        for (int k = 0; k <= 32; k++) begin
            if (k > 0) next_cycle();
            if (k < 32) begin
                check(busy === 1'b1, $sformatf("%s: busy low at pixel %0d", name, k));
                check(selected_pixel() == k, $sformatf("%s: pixel %0d not read (%b)", name, k, sel));
                check(strobe === 1'b0, $sformatf("%s: strobe high early at pixel %0d", name, k));
            end else begin
                // busy and mode stay at SCAN until the edge that asserts pd
                check(busy === 1'b1, {name, ": busy low at the last capture"});
                check(mode === SCAN, {name, ": mode not SCAN at the last capture"});
                check(pd === 1'b0, {name, ": pd high at the last capture"});
                check(selected_pixel() == 0, {name, ": pixel 0 not read after the scan"});
            end
            if (k > 0) begin
                check(valid === 1'b1, $sformatf("%s: no valid for pixel %0d", name, k - 1));
                check(pix === k - 1, $sformatf("%s: pix %0d for pixel %0d", name, pix, k - 1));
                check(flag_p === expected_up[k - 1] && flag_n === expected_dn[k - 1],
                      $sformatf("%s: flags %b%b for pixel %0d, expected %b%b", name, flag_p, flag_n,
                                k - 1, expected_up[k - 1], expected_dn[k - 1]));
            end else begin
                check(valid === 1'b0, {name, ": valid in the first select cycle"});
            end

            @(negedge clk);
            #(SETTLE);
            if (k < 32)
                check(strobe === 1'b1, $sformatf("%s: no strobe at pixel %0d", name, k));
            else
                check(strobe === 1'b0, {name, ": strobe after the scan"});
        end

        next_cycle();
        check(valid === 1'b0, {name, ": valid longer than 32 cycles"});
        check(busy === 1'b0 && mode === SLEEP,
              $sformatf("%s: busy %b, mode %b a cycle after the last capture", name, busy, mode));
        if (awake_low_edges >= 2)
            check(pd === 1'b1, {name, ": pd not high a cycle after the last capture"});
        if (awake_high_edges >= 2)
            check(pd === 1'b0, {name, ": pd high after the scan with awake high"});
        check(strobe_pulses == 32, $sformatf("%s: %0d strobe pulses", name, strobe_pulses));
        $display("%s: %0d failed checks", name, failures - first_failures);
    endtask

    // Start a scan, wait until the given mode has lasted some cycles, then reset
    task automatic reset_in(input logic [1:0] target, input int cycles, input string name);
        if (target != SLEEP)
            fork
                pulse_start(1);
            join_none
        repeat (cycles) @(posedge clk);
        check(mode === target, $sformatf("%s: mode %b before reset, not %b", name, mode, target));
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(EDGE_TOLERANCE);
        check(busy === 1'b0 && valid === 1'b0 && strobe === 1'b0 && selected_pixel() == 0
              && flag_p === 1'b0 && flag_n === 1'b0 && pix === 5'd0 && mode === SLEEP
              && pd === 1'b1, {name, ": outputs not at their reset values during reset"});
        #(2 * PERIOD);
        @(negedge clk_root);
        rst_n = 1'b1;
        idle(3);
    endtask

    // A start taken on the edge that would power down after a scan keeps the analog powered, so the
    // next scan follows at once
    task automatic restart_at_power_down(input string name);
        int counted = 0;
        int first_failures = failures;
        up_pattern = '0;
        dn_pattern = '0;

        fork
            pulse_start(1);
        join_none
        while (!(mode === SCAN && selected_pixel() == 30) && counted < SETTLE_CYCLES + 40) begin
            next_cycle();
            counted++;
        end
        check(mode === SCAN, {name, ": first scan did not reach pixel 30"});

        // The start is raised half a cycle before pixel 31, so that it is taken on the power-down edge
        @(negedge clk_root);
        start = 1'b1;
        @(negedge clk_root);
        start = 1'b0;

        next_cycle();
        check(mode === SCAN && busy === 1'b1 && valid === 1'b1 && pix === 5'd31,
              {name, ": last capture not where expected"});
        check(pd === 1'b0, {name, ": pd high at the last capture"});
        next_cycle();
        check(mode === SCAN && selected_pixel() == 0,
              $sformatf("%s: mode %b after the restart, not SCAN at pixel 0", name, mode));
        check(pd === 1'b0, {name, ": pd high after a start taken on the power-down edge"});

        counted = 0;
        while (!(mode === SLEEP && valid === 1'b0) && counted < 40) begin
            check(pd === 1'b0, {name, ": pd high during the second scan"});
            next_cycle();
            counted++;
        end
        check(counted == 33, $sformatf("%s: second scan and capture took %0d cycles, not 33", name, counted));
        check(pd === 1'b1, {name, ": pd not high after the second scan"});
        $display("%s: %0d failed checks", name, failures - first_failures);
    endtask

    // awake held high for some cycles, and a start raised with its fall or a cycle before it
    task automatic awake_then_start(input int high_cycles, input int start_lead, input int wait_cycles,
                                    input string name);
        @(negedge clk_root);
        awake = 1'b1;
        repeat (high_cycles - 1 - start_lead) @(negedge clk_root);
        next_cycle();
        fork
            begin
                repeat (start_lead + 1) @(negedge clk_root);
                awake = 1'b0;
            end
        join_none
        scan(32'h0000_8000, 32'h0001_0000, 1, name, 1'b0, wait_cycles);
    endtask

    // clock stopped by the host
    // pd_changes counts every change of pd, so that a check can see that pd held still while the
    // clock was stopped.
    int pd_changes = 0;

    always @(pd) pd_changes++;

    // a scan from sleep, returning on the edge where busy falls
    task automatic scan_until_busy_falls(input logic [31:0] up, input logic [31:0] down);
        up_pattern = up;
        dn_pattern = down;
        fork
            pulse_start(1);
        join_none
        wait (busy === 1'b1);
        @(negedge busy);
    endtask

    // The host stops the clock as soon as busy falls after a scan from sleep, either at once, with
    // the clock high, or after its next fall, with the clock low. pd must already be high and stay
    // high while the clock is stopped.
    task automatic stop_at_busy_fall(input bit stop_low, input string name);
        int first_failures = failures;
        int changes;

        scan_until_busy_falls(32'h0000_8000, 32'h0001_0000);
        if (stop_low)
            @(negedge clk_root);
        clock_run = 1'b0;
        #(EDGE_TOLERANCE);
        check(pd === 1'b1, {name, ": pd low when busy fell"});
        check(mode === SLEEP && valid === 1'b0 && strobe === 1'b0,
              $sformatf("%s: mode %b, valid %b, strobe %b when busy fell", name, mode, valid, strobe));

        changes = pd_changes;
        #(20 * PERIOD);
        check(pd === 1'b1 && pd_changes == changes, {name, ": pd did not stay high with the clock stopped"});
        check(busy === 1'b0 && mode === SLEEP, {name, ": busy or mode changed with the clock stopped"});
        clock_run = 1'b1;
        idle(3);
        $display("%s: %0d failed checks", name, failures - first_failures);
    endtask

    // awake is dropped while the clock is stopped, in sleep after its count or after a scan that it
    // kept powered. Its fall reaches pd only on clock edges: pd stays low while the clock is stopped,
    // and once it runs again the first rising edge samples the fall and the second asserts pd.
    task automatic awake_fall_clock_stopped(input bit after_scan, input bit stop_low, input string name);
        int first_failures = failures;
        int changes;

        @(negedge clk_root);
        awake = 1'b1;
        idle(SETTLE_CYCLES + 5);
        if (after_scan) begin
            scan_until_busy_falls(32'h0001_0000, 32'h0000_8000);
        end else begin
            @(posedge clk_root);
        end
        if (stop_low)
            @(negedge clk_root);
        clock_run = 1'b0;
        #(EDGE_TOLERANCE);
        check(pd === 1'b0 && busy === 1'b0 && mode === SLEEP,
              $sformatf("%s: pd %b, busy %b, mode %b with awake high and the clock stopped", name, pd,
                        busy, mode));

        #(PERIOD / 4);
        awake = 1'b0;
        changes = pd_changes;
        #(20 * PERIOD);
        check(pd === 1'b0 && pd_changes == changes,
              {name, ": awake's fall reached pd with the clock stopped"});
        clock_run = 1'b1;

        @(posedge clk);
        #(SETTLE);
        check(pd === 1'b0, {name, ": pd asserted on the edge that samples awake's fall"});
        @(posedge clk);
        #(SETTLE);
        check(pd === 1'b1, {name, ": pd not asserted on the second edge after the clock restarted"});
        idle(4);
        $display("%s: %0d failed checks", name, failures - first_failures);
    endtask

    // The clock stops on the last capture of a scan from sleep, with busy high and the analog still
    // powered. rst_n low must then assert pd at once, with no clock edge, and pd stays high.
    task automatic reset_clock_stopped(input string name);
        int first_failures = failures;
        int changes;
        up_pattern = 32'h0000_8000;
        dn_pattern = 32'h0001_0000;

        fork
            pulse_start(1);
        join_none
        wait (valid === 1'b1 && pix === 5'd31);
        clock_run = 1'b0;
        #(5 * PERIOD);
        check(busy === 1'b1 && mode === SCAN && pd === 1'b0,
              $sformatf("%s: busy %b, mode %b, pd %b with the clock stopped at the last capture", name,
                        busy, mode, pd));

        rst_n = 1'b0;
        #1;
        check(pd === 1'b1 && busy === 1'b0 && mode === SLEEP && valid === 1'b0 && strobe === 1'b0
              && selected_pixel() == 0,
              {name, ": rst_n low did not assert pd and clear the outputs at once"});
        #(5 * PERIOD);
        rst_n = 1'b1;
        changes = pd_changes;
        #(5 * PERIOD);
        check(pd === 1'b1 && pd_changes == changes, {name, ": pd did not stay high after the reset"});
        clock_run = 1'b1;
        idle(3);
        $display("%s: %0d failed checks", name, failures - first_failures);
    endtask

    // patterns
    initial begin
        rst_n = 1'b0;
        #(3 * PERIOD + 200.0);
        rst_n = 1'b1;
        idle(3);

        scan(32'h0000_8000, 32'h0001_0000, 1, "rising step at 15/16");
        idle(2);
        scan(32'h0001_0000, 32'h0000_8000, 2, "falling step at 15/16");
        idle(1);
        scan(32'h0000_0000, 32'h0000_0000, 1, "flat field");
        scan(32'h8000_0001, 32'h4000_0002, 1, "edges at the line ends");
        scan(32'hA5C3_0F96, 32'h1A3C_E061, 1, "mixed pattern");

        // A long start begins a single scan
        scan(32'h0000_0100, 32'h0000_0200, 45, "start held high");
        idle(12);

        // A start during a scan is ignored
        fork
            begin
                repeat (10) @(posedge clk_root);
                pulse_start(1);
            end
        join_none
        scan(32'h0F0F_0F0F, 32'hF0F0_F0F0, 1, "start during a scan");
        idle(6);

        // Capture 1 ns after the window's precharge
        capture_delay = 1.0;
        idle(2);
        scan(32'h0000_8000, 32'h0001_0000, 1, "capture 1 ns late, step");
        scan(32'hA5C3_0F96, 32'h1A3C_E061, 1, "capture 1 ns late, mixed");
        window_latch = 1'b0;
        scan(32'hA5C3_0F96, 32'h1A3C_E061, 1, "capture 1 ns late, no window latch", 1'b1);
        window_latch = 1'b1;
        capture_delay = 0.0;
        idle(2);

        // Reset in the middle of a scan
        fork
            pulse_start(1);
        join_none
        repeat (12) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(EDGE_TOLERANCE);
        check(busy === 1'b0 && valid === 1'b0 && strobe === 1'b0 && selected_pixel() == 0
              && flag_p === 1'b0 && flag_n === 1'b0 && pix === 5'd0 && mode === SLEEP
              && pd === 1'b1, "outputs not at their reset values during reset");
        #(2 * PERIOD);
        @(negedge clk_root);
        rst_n = 1'b1;
        idle(3);
        scan(32'h0000_8000, 32'h0001_0000, 1, "scan after a reset");
        idle(2);

        // From sleep: power-down release, settle count, scan, power down
        awake = 1'b0;
        idle(3);
        scan(32'h0000_8000, 32'h0001_0000, 1, "from sleep, rising step at 15/16");
        idle(4);
        scan(32'h0001_0000, 32'h0000_8000, 3, "from sleep, falling step at 15/16");

        // A start during the settle count is ignored
        fork
            begin
                repeat (40) @(posedge clk_root);
                pulse_start(2);
            end
        join_none
        scan(32'hA5C3_0F96, 32'h1A3C_E061, 1, "from sleep, start during the settle count");
        idle(8);

        // Reset in each mode
        reset_in(SLEEP, 4, "reset asleep");
        reset_in(WAKE, 60, "reset during the settle count");
        reset_in(SCAN, SETTLE_CYCLES + 12, "reset during a scan from sleep");
        scan(32'h0000_8000, 32'h0001_0000, 1, "from sleep after a reset");
        idle(2);

        // awake raised during the settle count changes neither the count nor pd
        fork
            begin
                repeat (40) @(posedge clk_root);
                awake = 1'b1;
            end
        join_none
        scan(32'h0000_8000, 32'h0001_0000, 1, "awake raised during the settle count");
        idle(2);
        awake = 1'b0;
        idle(3);

        // back-to-back starts
        restart_at_power_down("start taken on the power-down edge");
        idle(3);

        // awake raised asleep releases pd on the second edge, and a start after the count scans at once
        @(negedge clk_root);
        awake = 1'b1;
        next_cycle();
        check(pd === 1'b1 && mode === SLEEP, "pd released on the edge that samples awake");
        next_cycle();
        check(pd === 1'b0 && mode === SLEEP, "awake did not release pd asleep");
        idle(SETTLE_CYCLES + 5);
        scan(32'h0000_8000, 32'h0001_0000, 1, "awake raised well before the start", 1'b0, 0);
        idle(2);

        // awake dropped mid-scan keeps pd low until a cycle after the last capture
        fork
            begin
                repeat (15) @(posedge clk_root);
                awake = 1'b0;
            end
        join_none
        scan(32'h0000_8000, 32'h0001_0000, 1, "awake dropped mid-scan", 1'b0, 0);
        idle(3);

        // awake and start raised together: pd is released on the second edge and the start waits
        // in WAKE for the rest of the count
        fork
            begin
                @(negedge clk_root);
                awake = 1'b1;
            end
        join_none
        scan(32'h0001_0000, 32'h0000_8000, 1, "awake and start raised together", 1'b0, SETTLE_CYCLES - 1);
        idle(2);
        awake = 1'b0;
        idle(4);

        // awake raised with the start and dropped after the edge that samples it: the start keeps the
        // analog powered, so the count runs on
        fork
            begin
                @(negedge clk_root);
                awake = 1'b1;
                @(negedge clk_root);
                awake = 1'b0;
            end
        join_none
        scan(32'h0000_8000, 32'h0001_0000, 1, "awake dropped before the start edge", 1'b0, SETTLE_CYCLES - 1);
        idle(4);

        // awake dropped with the start: pd is high for the cycle before the start is taken, and the
        // count restarts. A start a cycle earlier is taken on the edge that would assert pd, and the
        // count runs on from awake's rise.
        awake_then_start(20, 0, SETTLE_CYCLES, "awake dropped with the start");
        idle(4);
        awake_then_start(20, 1, SETTLE_CYCLES - 20, "awake dropped a cycle after the start");
        idle(4);

        // awake dropped mid-count and raised again: the count starts over from the second rise
        @(negedge clk_root);
        awake = 1'b1;
        repeat (60) @(negedge clk_root);
        awake = 1'b0;
        idle(3);
        check(pd === 1'b1 && mode === SLEEP, "pd not high after awake dropped mid-count");
        awake = 1'b1;
        idle(100);
        scan(32'h0001_0000, 32'h0000_8000, 1, "start during a count restarted by awake");
        idle(2);
        awake = 1'b0;
        idle(3);

        // a start exactly as the awake count ends
        fork
            begin
                @(negedge clk_root);
                awake = 1'b1;
            end
        join_none
        idle(SETTLE_CYCLES - 1);
        scan(32'h0000_8000, 32'h0001_0000, 1, "start as the awake count ends", 1'b0, 0);
        awake = 1'b0;
        idle(3);

        // dim high from sleep: the long count
        dim = 1'b1;
        idle(3);
        scan(32'h0000_8000, 32'h0001_0000, 1, "from sleep with dim high", 1'b0, DIM_CYCLES);
        idle(3);

        // dim raised during the short count lengthens it
        dim = 1'b0;
        idle(3);
        fork
            begin
                repeat (40) @(negedge clk_root);
                dim = 1'b1;
            end
        join_none
        scan(32'h0001_0000, 32'h0000_8000, 1, "dim raised during the settle count", 1'b0, DIM_CYCLES);
        idle(3);

        // dim dropped after SETTLE_CYCLES ends the count. It falls 997 edges into WAKE, dim_taken
        // follows two edges later, and the scan starts on the next edge.
        fork
            begin
                repeat (1000) @(negedge clk_root);
                dim = 1'b0;
            end
        join_none
        scan(32'h0000_8000, 32'h0001_0000, 1, "dim dropped during the long count", 1'b0, 999);
        idle(3);

        // awake raised with dim high: a later start waits for the rest of the long count
        dim = 1'b1;
        idle(2);
        @(negedge clk_root);
        awake = 1'b1;
        idle(1000);
        scan(32'h0000_8000, 32'h0001_0000, 1, "start 1000 cycles into an awake count with dim high",
             1'b0, -1, DIM_CYCLES);
        idle(2);
        awake = 1'b0;
        dim = 1'b0;
        idle(3);

        // dim raised after an awake count has ended has no effect until the next power down
        @(negedge clk_root);
        awake = 1'b1;
        idle(SETTLE_CYCLES + 10);
        dim = 1'b1;
        idle(5);
        scan(32'h0001_0000, 32'h0000_8000, 1, "dim raised after the awake count", 1'b0, 0);
        idle(2);
        awake = 1'b0;
        dim = 1'b0;
        idle(3);

        // the host stops the clock as soon as busy falls
        stop_at_busy_fall(1'b0, "clock stopped high as busy falls");
        scan(32'h0000_8000, 32'h0001_0000, 1, "from sleep after the clock was stopped");
        stop_at_busy_fall(1'b1, "clock stopped low after busy falls");

        // awake dropped while the clock is stopped
        awake_fall_clock_stopped(1'b0, 1'b0, "awake dropped asleep with the clock stopped high");
        awake_fall_clock_stopped(1'b1, 1'b1, "awake dropped after a scan with the clock stopped low");

        // rst_n with the clock stopped
        reset_clock_stopped("reset with the clock stopped at the last capture");
        scan(32'h0001_0000, 32'h0000_8000, 1, "from sleep after a reset with the clock stopped");
        idle(3);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
