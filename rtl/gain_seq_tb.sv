// Self-checking testbench of gain_seq. A model comparator stands for tap_mux + sa_comp: vpk is a
// level in tap units (tap k at k), and on each cmp_clk rise cmp becomes x for the comparator's
// decision time, then (vpk > k) for the one-hot sel's k, held until the next strobe (SR latch).
// Checks, each counted as one failure:
//   code at done against the true code, for every true code 0..15 and the edge cases below;
//   exactly four strobes a run; sel one-hot at each strobe; done within 1250 ns of start, so
//   before 1.35 us for the tester's start at 100 ns (the first run: rst_n rises at 40 ns as
//   the tester drives it, and done comes at 1325 ns; later runs start out of reset: 1150-1200
//   ns after start, at any clock phase); done and code held until the next start; outputs
//   defined in reset and after it.
// test_en and done, at every cycle of every run (each code and each edge case below), against
// a reference of the ports alone: the busy window opens on E0, the first rising edge that sees
// start high after a low once the sequencer is out of reset (the second edge after rst_n
// rises), and closes SETTLE + 7 edges later, on the edge where done must rise. Read T_READ
// after each rising edge: test_en is high exactly in the window, so low in reset, while idle
// and from done until the next start edge; done is high from the window's end until the next
// E0 or reset. test_en may change only in the first T_READ after a rising edge of clk, at most
// once an edge (no glitch), and in reset only to low. At the end, the windows that the
// reference opened, test_en's rising edges and the searches that the testbench started must
// agree, and the cycle check must have run: a check that did not run counts as a failure.
// Timing tolerances, from what the analog side needs (design review, R7), so that the same
// checks hold on the RTL and on the routed netlist with its delays:
//   T_RESET     outputs at their reset values within 5 ns of rst_n falling (the tap mux then
//               rests on tap 0 and the comparator is not strobed);
//   T_SEL_SETUP sel settled at least 45 ns before each strobe (cmp_clk rising): the tap mux and
//               the ladder tap settle into the comparator's input well before it decides;
//   T_SEL_HOLD  no sel change in the first 40 ns of cmp_clk high: the comparator decides and
//               its SR latch holds (within a few ns) on the tap that it was strobed on;
//   T_READ      code and sel read 5 ns after done rises, test_en and done 5 ns after each
//               rising edge of clk (all outputs change on one clk edge, within T_READ of it).
// One testbench for both: with GATE_NETLIST defined it instantiates the netlist's gain_seq
// (no parameter; SETTLE = 16 is built in), and with SDF_FILE defined ("path") it annotates it
// with that SDF (compile with -gspecify -ginterconnect and the kit's cell models). With
// VCD_FILE defined ("path") it dumps the instance's nets there, for the power report.
// Edge cases: vpk below tap 0 and above tap 15, vpk just above or below a tap, start again
// after done, start held high (no second run), a start edge while busy (ignored), reset mid-run.
// Ends with exactly one line, failures = N, the figure that sign-off reads; no other line has '='.
`timescale 1ns/1ps

module gain_seq_tb;
    localparam real PERIOD   = 50.0;     // 20 MHz
    localparam real T_DEC    = 5.0;      // model comparator's decision time, cmp is x meanwhile
    localparam real T_DONE   = 1350.0;   // done must rise before this, start at 100 ns
    localparam real T_START  = 100.0;
    localparam real T_RST_UP = 40.0;     // rst_n rises, as the tester drives it (tester.inc)
    localparam real T_RESET     = 5.0;   // outputs reset within this of rst_n falling
    localparam real T_SEL_SETUP = 45.0;  // sel settled at least this before each strobe
    localparam real T_SEL_HOLD  = 40.0;  // no sel change in this first part of cmp_clk high
    localparam real T_READ      = 5.0;   // code and sel read this long after done rises
    localparam int  SETTLE      = 16;    // the sequencer's, built into the routed netlist
    localparam int  WINDOW      = SETTLE + 7;  // edges from E0 to done: test_en's high cycles

    logic        clk = 1'b0, start = 1'b0, cmp = 1'b0;
    logic        rst_n;              // driven at t = 0 so that the x -> 0 edge resets the DUT
    logic [15:0] sel;
    logic        cmp_clk, done, test_en;
    logic [3:0]  code;

`ifdef GATE_NETLIST
    gain_seq dut (.*);
`else
    gain_seq #(.SETTLE(SETTLE)) dut (.*);
`endif
`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, dut);
`endif
`ifdef VCD_FILE
    // the netlist's activity for the power report (make flow-power), into build/
    initial begin
        $dumpfile(`VCD_FILE);
        $dumpvars(0, dut);
    end
`endif

    // clock: rising edges at 25 + 50 k ns, as the analog benches drive it
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1; #(PERIOD / 2);
            clk = 1'b0; #(PERIOD / 2);
        end
    end

    int   failures = 0;
    real  vpk = 0.0;                     // detector level, in tap units
    real  t_sel = 0.0;                   // time of the last sel change
    int   strobes = 0;
    int   searches = 0;                  // start edges that the testbench meant to start a search

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    function automatic int onehot_index(input logic [15:0] s);
        int n = 0, k = -1;
        for (int i = 0; i < 16; i++) if (s[i] === 1'b1) begin n++; k = i; end
        if (n != 1 || $isunknown(s)) return -1;
        return k;
    endfunction

    always @(sel) t_sel = $realtime;

    // model comparator
    always @(posedge cmp_clk) begin
        int k;
        strobes++;
        k = onehot_index(sel);
        if (k < 0) fail($sformatf("sel not one-hot at a strobe: %b", sel));
        if ($realtime - t_sel < T_SEL_SETUP)
            fail($sformatf("sel changed %0.1f ns before a strobe, less than %0.1f ns", $realtime - t_sel,
                           T_SEL_SETUP));
        cmp = 1'bx;
        #(T_DEC);
        cmp = (k >= 0) ? (vpk > k) : 1'bx;
    end

    // sel may not change in the first T_SEL_HOLD of a strobe
    real t_strobe = -1.0e9;
    always @(posedge cmp_clk) t_strobe = $realtime;
    always @(sel)
        if (cmp_clk === 1'b1 && $realtime - t_strobe < T_SEL_HOLD)
            fail($sformatf("sel changed %0.1f ns into a strobe, less than %0.1f ns",
                           $realtime - t_strobe, T_SEL_HOLD));

    // reference of the busy window from the ports alone (the header's timing): rst_n's
    // release through two edges, E0, SETTLE + 7 edges to done
    logic [1:0] ref_sync = 2'b00;        // the reset's release, as the synchroniser takes it
    logic       ref_start_q = 1'b0;      // start at the previous edge, once out of reset
    logic       ref_win = 1'b0;          // E0 up to the edge where done rises: test_en
    logic       ref_done = 1'b0;         // from the window's end to the next E0 or reset
    int         ref_edges = 0;           // edges since E0
    int         ref_e0s = 0;             // windows opened
    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            ref_sync    <= 2'b00;
            ref_start_q <= 1'b0;
            ref_win     <= 1'b0;
            ref_done    <= 1'b0;
        end else begin
            ref_sync <= {ref_sync[0], 1'b1};
            if (ref_sync[1]) begin       // out of reset before this edge
                ref_start_q <= start;
                if (ref_win) begin
                    ref_edges <= ref_edges + 1;
                    if (ref_edges + 1 == WINDOW) begin
                        ref_win  <= 1'b0;
                        ref_done <= 1'b1;
                    end
                end else if (start === 1'b1 && ref_start_q === 1'b0) begin
                    ref_win   <= 1'b1;
                    ref_done  <= 1'b0;
                    ref_edges <= 0;
                    ref_e0s   <= ref_e0s + 1;
                end
            end
        end
    end

    // test_en and done at every cycle, T_READ after each rising edge, except while a reset
    // that fell less than T_RESET ago is still reaching the outputs
    real t_clk_rise = -1.0e9, t_rst_fall = -1.0e9;
    int  cycle_checks = 0;
    always @(negedge rst_n) t_rst_fall = $realtime;
    always @(posedge clk) begin
        #(T_READ);
        if (!(rst_n !== 1'b1 && $realtime - t_rst_fall < T_RESET)) begin
            cycle_checks++;
            if (test_en !== ref_win)
                fail($sformatf("test_en %b, expected %b (%0d edges since the last E0)", test_en,
                               ref_win, ref_edges));
            if (done !== ref_done)
                fail($sformatf("done %b, expected %b", done, ref_done));
        end
    end

    // test_en changes only just after a rising edge of clk, once an edge, and in reset only to
    // low (it comes from a flip-flop: no glitch)
    int ten_changes = 0;                 // test_en's changes since the last rising edge
    int ten_rises = 0;                   // its rising edges out of reset
    always @(posedge clk) begin
        t_clk_rise = $realtime;
        ten_changes = 0;
    end
    always @(test_en) begin
        if (rst_n !== 1'b1) begin
            if (test_en === 1'b1) fail("test_en rose in reset");
        end else begin
            ten_changes++;
            if (test_en === 1'b1) ten_rises++;
            if ($realtime - t_clk_rise > T_READ)
                fail($sformatf("test_en changed %0.1f ns after a rising edge of clk, later than %0.1f ns",
                               $realtime - t_clk_rise, T_READ));
            if (ten_changes > 1)
                fail($sformatf("test_en changed %0d times after one rising edge of clk (a glitch)",
                               ten_changes));
        end
    end

    // the code a 4-bit search of taps 0..15 must find
    function automatic int expected(input real v);
        int c = 0;
        for (int k = 1; k < 16; k++) if (v > k) c = k;
        return c;
    endfunction

    // one run: start rises at frame + T_START + skew, frame the last multiple of the period (the
    // phase of t = 0, clock edges at 25 + 50 k); checks code, strobes, time of done, holding
    task automatic run(input real level, input real start_skew, input string name);
        real t_start;
        int  want;
        vpk = level;
        want = expected(level);
        strobes = 0;
        #($floor($realtime / PERIOD) * PERIOD + T_START + start_skew - $realtime);
        t_start = $realtime;
        start = 1'b1;
        searches++;
        fork
            begin
                @(posedge done);
                if ($realtime - t_start > T_DONE - T_START)
                    fail($sformatf("%s: done %0.1f ns after start, limit %0.1f", name,
                                   $realtime - t_start, T_DONE - T_START));
                #(T_READ);
                if (code !== 4'(want))
                    fail($sformatf("%s: code %0d, expected %0d", name, code, want));
                if (strobes != 4) fail($sformatf("%s: %0d strobes, expected 4", name, strobes));
                if (sel !== (16'h0001 << want)) fail($sformatf("%s: sel does not rest on the result", name));
                if (test_en !== 1'b0) fail($sformatf("%s: test_en not low once done rose", name));
            end
            begin
                #(T_DONE + 200.0);
                fail($sformatf("%s: no done", name));
            end
        join_any
        disable fork;
        #(PERIOD * 2);
        start = 1'b0;
        // done and code hold while idle
        repeat (3) begin
            #(PERIOD);
            if (done !== 1'b1 || code !== 4'(want)) fail($sformatf("%s: done or code not held", name));
            if (test_en !== 1'b0) fail($sformatf("%s: test_en high while idle after done", name));
        end
        if (cmp_clk !== 1'b0) fail($sformatf("%s: cmp_clk high while idle", name));
    endtask

    task automatic check_reset_state(input string name);
        if (sel !== 16'h0001 || cmp_clk !== 1'b0 || code !== 4'd0 || done !== 1'b0 || test_en !== 1'b0)
            fail($sformatf("%s: outputs not at reset values (sel %h cmp_clk %b code %h done %b test_en %b)",
                           name, sel, cmp_clk, code, done, test_en));
    endtask

    initial begin
        rst_n = 1'b0;
        #(T_RESET) check_reset_state("reset at t 0");
        #(T_RST_UP - T_RESET) rst_n = 1'b1;
        #1 check_reset_state("after reset release");
        // first run as the analog bench: start at 100 ns from t = 0
        run(9.5, 0.0, "code 9 from t 0");

        // every true code, vpk in the middle of its step
        for (int g = 0; g < 16; g++) run(g + 0.5, 0.0, $sformatf("code %0d", g));
        // edge cases of the level
        run(-1.0, 0.0, "below tap 0");
        run(20.0, 0.0, "above tap 15");
        run(7.001, 0.0, "just above tap 7");
        run(6.999, 0.0, "just below tap 7");
        run(0.001, 0.0, "just above tap 0");
        run(15.001, 0.0, "just above tap 15");
        // start at every phase against the clock (worst: just after an edge)
        for (int s = 0; s < 50; s += 7) run(10.5, s + 0.3, $sformatf("start skew %0d ns", s));

        // start held high: a single run
        begin
            vpk = 3.5;
            strobes = 0;
            #($floor($realtime / PERIOD) * PERIOD + T_START - $realtime);
            start = 1'b1;
            searches++;
            @(posedge done);
            #(PERIOD * 30);
            if (strobes != 4) fail("start held high: more than one run");
            if (code !== 4'd3) fail("start held high: wrong code");
            if (test_en !== 1'b0) fail("start held high: test_en high after done");
            start = 1'b0;
            #(PERIOD * 2);
        end

        // a second start edge while busy is ignored
        begin
            vpk = 12.5;
            strobes = 0;
            #($floor($realtime / PERIOD) * PERIOD + T_START - $realtime);
            start = 1'b1;
            searches++;
            #(PERIOD * 3) start = 1'b0;
            #(PERIOD * 3) start = 1'b1;
            @(posedge done);
            #(T_READ);
            if (code !== 4'd12) fail("start while busy: wrong code");
            if (strobes != 4) fail("start while busy: not four strobes");
            #(PERIOD * 30);
            if (strobes != 4) fail("start while busy: a second run followed");
            if (test_en !== 1'b0) fail("start while busy: test_en high after done");
            start = 1'b0;
            #(PERIOD * 2);
        end

        // reset in the middle of the second trial
        begin
            vpk = 5.5;
            strobes = 0;
            #($floor($realtime / PERIOD) * PERIOD + T_START - $realtime);
            start = 1'b1;
            searches++;
            #(PERIOD * (SETTLE + 2.3));
            if (test_en !== 1'b1) fail("reset mid-run: test_en not high in the search");
            rst_n = 1'b0;
            #(T_RESET) check_reset_state("reset mid-run");
            #(PERIOD * 2);
            check_reset_state("held in reset");
            start = 1'b0;
            rst_n = 1'b1;
            #(PERIOD * 2);
            check_reset_state("after reset mid-run");
            run(5.5, 0.0, "run after reset mid-run");
        end

        // every search opened one window, seen once on test_en; the cycle check ran
        if (ref_e0s != searches || ten_rises != searches)
            fail($sformatf("%0d searches started, the reference opened %0d windows, test_en rose %0d times",
                           searches, ref_e0s, ten_rises));
        if (cycle_checks == 0) fail("the cycle check of test_en and done never ran");

        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog: a hang is a failure, reported as such
    initial begin
        #100000;
        failures++;
        $display("FAIL: watchdog");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
