// gain_seq: the self-test sequencer of Libnac. A 4-bit successive-approximation search of the
// ladder tap that the detector output vpk sits above, clocked at 20 MHz by the tester.
//
// Timing, in clk cycles from E0, the rising edge that first sees start high after it was low:
//   E0            busy and test_en rise (the test path turns on); code and done cleared;
//                 sel -> tap 8, the first trial's tap
//   E0 + SETTLE   strobe 1 (cmp_clk rises): the test path, the detector and vtap have had
//                 SETTLE cycles since test_en rose
//   E0 + SETTLE+1 cmp_clk falls; cmp registered (50 ns after the strobe); sel -> next trial tap
//   E0 + SETTLE+2 strobe 2, ... two cycles per trial, so each sel is set one full cycle
//                 before its strobe (the architecture, section Sequence; DR4)
//   E0 + SETTLE+7 fourth cmp read: code holds the result, done rises, sel rests on tap code;
//                 busy and test_en fall on this edge (the test path turns off)
// With SETTLE = 16, done rises 23 cycles (1150 ns) after E0, so 1150-1200 ns after a start
// that comes once the sequencer is out of reset, whatever the clock's phase. SETTLE covers the
// test path's turn-on from its sleep (the biases, the ladder's loop and the detector: 0.6-0.8 us
// at the corners, docs/failures.md note 94), with room.
// test_en is busy's flip-flop itself, with no gate after it, so it cannot glitch: high for the
// SETTLE + 7 cycles from E0 to done, low in reset, while idle and while done is high.
// Trial code c = the code so far with the trial bit set; cmp = 1 (vpk above tap c) keeps the bit.
// A start edge while busy is ignored; start must go low and high again for the next run.
// Reset: the tester's rst_n is asynchronous to clk. It asserts at once (sel on tap 0, cmp_clk,
// code, done and test_en low) and releases through a two-flip-flop synchroniser, on the second
// rising edge of clk after rst_n rises, so that every flip-flop leaves reset in the same cycle.
// A reset in mid-search ends the search and turns the test path off. start
// is a synchronous input (the tester launches it from the clock it supplies, at least 3 ns
// from a rising edge) and is sampled only once the sequencer is out of reset; a start that
// is already high then counts as an edge. The tester's sequence (rst_n rises at 40 ns, start at
// 100 ns, clk rising at 25 + 50 k ns): reset released by the edge at 125 ns, E0 (test_en up)
// at 175 ns, done (test_en down) at 1325 ns.
`timescale 1ns/1ps

module gain_seq #(
    parameter int SETTLE = 16           // cycles from the start edge (test_en up) to the first
                                        // strobe: the test path's turn-on time (>= 1)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,            // sa_comp's q: 1 when vpk > vtap
    output logic [15:0] sel,            // one-hot tap select for tap_mux
    output logic        cmp_clk,        // comparator strobe: evaluates on its rising edge
    output logic [3:0]  code,           // result, valid while done is high
    output logic        done,
    output logic        test_en         // the test path's enable: high from E0 until done rises
);

    localparam int CW = $clog2(SETTLE + 1);

    logic          start_q;             // start, one cycle late: edge detection
    logic          busy;                // E0 to done: drives test_en
    logic [CW-1:0] wait_cnt;            // cycles left before the next strobe
    logic [3:0]    trial;               // code under test: result so far with the trial bit set
    logic [3:0]    bitmask;             // the trial bit (8, 4, 2, 1)

    logic [3:0]    kept;                // trial after this read: the bit kept or cleared
    assign kept = cmp ? trial : (trial & ~bitmask);

    // reset synchroniser: asynchronous assertion, release on the second clk edge after rst_n
    // rises (the first flip-flop may go metastable; the second gives it a full cycle)
    logic [1:0]    rst_sync;
    logic          rst_core_n;          // reset of every other flip-flop, active low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_core_n = rst_sync[1];

    // registered: busy's flip-flop drives the port with no logic between them
    assign test_en = busy;

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            start_q  <= 1'b0;
            busy     <= 1'b0;
            wait_cnt <= '0;
            trial    <= 4'd0;
            bitmask  <= 4'd0;
            sel      <= 16'h0001;
            cmp_clk  <= 1'b0;
            code     <= 4'd0;
            done     <= 1'b0;
        end else begin
            start_q <= start;
            if (!busy) begin
                if (start && !start_q) begin
                    busy     <= 1'b1;
                    done     <= 1'b0;
                    code     <= 4'd0;
                    trial    <= 4'b1000;
                    bitmask  <= 4'b1000;
                    sel      <= 16'h0100;               // tap 8
                    wait_cnt <= CW'(SETTLE - 1);
                end
            end else if (cmp_clk) begin
                // one cycle after the strobe: read the comparator, end the strobe
                cmp_clk <= 1'b0;
                if (bitmask == 4'b0001) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    code <= kept;
                    sel  <= 16'h0001 << kept;          // rest on the result's tap
                end else begin
                    trial    <= kept | (bitmask >> 1);
                    bitmask  <= bitmask >> 1;
                    sel      <= 16'h0001 << (kept | (bitmask >> 1));
                    wait_cnt <= '0;                     // strobe on the next edge
                end
            end else if (wait_cnt == '0) begin
                cmp_clk <= 1'b1;                        // strobe: sel has been stable >= 1 cycle
            end else begin
                wait_cnt <= wait_cnt - 1'b1;
            end
        end
    end

endmodule
