// meisense_ctrl: calibration sequencer, 6-bit SAR offset trim and conversion framing of the meisense channel.
//
// EN low holds everything in reset: TRIM = 32, CAL high, integrators in reset (RST, CLR high), DONE low.
// After EN rises (reset released through a two-flop synchroniser), one slot of SLOT cycles passes with TRIM = 32
// while the bias settles, then the SAR trims the virtual-ground amplifier: bit 5 down to bit 0, one slot each. The trial bit is set at the start of its slot;
// at the slot's last cycle the synchronised DEC decides: DEC = 1 (the error at this code is still positive,
// more code is needed) keeps the bit, DEC = 0 clears it. Two more cycles, then DONE rises and CAL falls.
// Then conversion frames of FRAME cycles run: RST and CLR in cycles 0-1, integration from cycle 2, the
// comparator's STOP ends it; if the synchronised STOP has not come by the end of cycle 16, FSTOP sets the
// comparator's latch and ERR rises, and that frame has no HS or DRDY, so the hold keeps its last value.
// HS in cycles 17-18 copies the integrators onto the hold capacitors; DRDY in cycle 19 marks a valid result.
// The first frame after DONE runs with the loop just closed from its rail: it has no DRDY.
// RANGE (asynchronous) passes a two-flop synchroniser; ARANGE, the range that the analog blocks follow, changes
// only as follows. In reset and calibration it holds (0 after reset); with DONE it takes the synchronised RANGE, so
// a change during calibration is applied after DONE. In conversion the synchronised RANGE is compared with ARANGE
// at every cycle: a frame in which they differ in any cycle before HS (0-16) has no HS and no DRDY, and the next
// frame, in whose first RST cycle ARANGE takes the synchronised RANGE, has none either.
// DEM selects the data mirror's output pair (one-hot, 11 pairs): pair 0 in reset, in calibration and in cycles 0-2,
// then one pair further every cycle, pair (cycle - 2) mod 11, so every frame's integration sees the same sequence.
// Every output comes straight from a flip-flop.
module meisense_ctrl #(
    parameter int SLOT  = 8,    // cycles per SAR bit: 6 for the amplifier's decision, 2 for the DEC synchroniser
    parameter int FRAME = 20    // cycles per conversion frame (10 us at 2 MHz)
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        STOP,    // comparator latch output, asynchronous
    input  logic        DEC,     // amplifier decision during CAL, asynchronous
    input  logic        RANGE,   // full scale: 0 for 10 uA, 1 for 100 uA; asynchronous
    output logic        CAL,
    output logic [5:0]  TRIM,
    output logic        RST,
    output logic        CLR,
    output logic        FSTOP,
    output logic        HS,
    output logic        DONE,
    output logic        DRDY,
    output logic        ERR,
    output logic [10:0] DEM,
    output logic        ARANGE   // the range applied to the analog blocks (RANGE after the rule above)
);
    // Reset: asserted at once by EN low, released on the clock through two flops.
    logic rst_m, rst_n;
    always_ff @(posedge CLK or negedge EN)
        if (!EN) {rst_n, rst_m} <= 2'b00;
        else     {rst_n, rst_m} <= {rst_m, 1'b1};

    // Two-flop synchronisers for the asynchronous analog inputs.
    logic dec_m, dec_s, stop_m, stop_s, range_m, range_s;
    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) {dec_s, dec_m, stop_s, stop_m, range_s, range_m} <= 6'b0;
        else        {dec_s, dec_m, stop_s, stop_m, range_s, range_m} <= {dec_m, DEC, stop_m, STOP, range_m, RANGE};

    // ---- Calibration ----
    localparam int SLOTW = $clog2(SLOT);
    logic [SLOTW-1:0] slot_cnt;
    logic [2:0]       bit_idx;     // 5 .. 0 during the search
    logic [1:0]       tail_cnt;    // the two cycles after the last decision
    logic             settling, searching, tailing;
    logic             done_edge;   // the edge on which DONE rises: the tail's last cycle
    assign done_edge = tailing && tail_cnt == 2'd1;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            TRIM      <= 6'd32;
            slot_cnt  <= '0;
            bit_idx   <= 3'd5;
            settling  <= 1'b1;
            searching <= 1'b0;
            tailing   <= 1'b0;
            tail_cnt  <= '0;
            CAL       <= 1'b1;
            DONE      <= 1'b0;
        end else if (settling) begin
            // The reference mirror's gate line settles with its own time constant after IREF starts, and every
            // bias current follows it, so the first decision waits one slot.
            if (slot_cnt == SLOTW'(SLOT - 1)) begin
                slot_cnt  <= '0;
                settling  <= 1'b0;
                searching <= 1'b1;
            end else begin
                slot_cnt <= slot_cnt + 1'b1;
            end
        end else if (searching) begin
            if (slot_cnt == SLOTW'(SLOT - 1)) begin
                slot_cnt <= '0;
                if (!dec_s) TRIM[bit_idx] <= 1'b0;
                if (bit_idx != 3'd0) begin
                    TRIM[bit_idx - 3'd1] <= 1'b1;
                    bit_idx <= bit_idx - 3'd1;
                end else begin
                    searching <= 1'b0;
                    tailing   <= 1'b1;
                end
            end else begin
                slot_cnt <= slot_cnt + 1'b1;
            end
        end else if (tailing) begin
            tail_cnt <= tail_cnt + 1'b1;
            if (done_edge) begin
                tailing <= 1'b0;
                DONE    <= 1'b1;
                CAL     <= 1'b0;
            end
        end

    // ---- Conversion frames ----
    logic [4:0] frame_cnt;
    logic       first_frame;   // the frame right after DONE
    logic       no_stop;       // this frame had no STOP by the end of cycle 16
    logic       changed;       // the synchronised RANGE has differed from ARANGE in this frame's cycles 0-16
    logic       applying;      // this frame follows a changed one: ARANGE took the new value in its first cycle

    // Cycle that the frame counter will hold after this edge; outputs are registered from it.
    logic [4:0] next_cnt;
    assign next_cnt = (frame_cnt == 5'(FRAME - 1)) ? 5'd0 : frame_cnt + 5'd1;

    // The compare of this cycle, counted in the frame while the frame counter is at 0-16.
    logic changed_now;
    assign changed_now = changed || (frame_cnt <= 5'd16 && range_s != ARANGE);

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            frame_cnt   <= 5'(FRAME - 1);
            first_frame <= 1'b1;
            no_stop     <= 1'b0;
            RST         <= 1'b1;
            CLR         <= 1'b1;
            FSTOP       <= 1'b0;
            HS          <= 1'b0;
            DRDY        <= 1'b0;
            ERR         <= 1'b0;
            DEM         <= 11'd1;
            ARANGE      <= 1'b0;
            changed     <= 1'b0;
            applying    <= 1'b0;
        end else if (!DONE) begin
            RST <= 1'b1;
            CLR <= 1'b1;
            DEM <= 11'd1;
            if (done_edge) ARANGE <= range_s;   // a change during calibration is applied with DONE
        end else begin
            frame_cnt <= next_cnt;
            RST       <= (next_cnt <= 5'd1);
            CLR       <= (next_cnt <= 5'd1);
            if (frame_cnt == 5'd16) begin
                no_stop <= !stop_s;
                ERR     <= !stop_s;
            end
            FSTOP <= (next_cnt >= 5'd17) && ((frame_cnt == 5'd16) ? !stop_s : no_stop);
            HS    <= (next_cnt == 5'd17 || next_cnt == 5'd18) && ((frame_cnt == 5'd16) ? stop_s : !no_stop) &&
                     !changed_now && !applying;
            DRDY  <= (next_cnt == 5'(FRAME - 1)) && !no_stop && !first_frame && !changed_now && !applying;
            if (next_cnt == 5'd0) begin
                // a new frame starts (RST): a change seen in the last one is applied now
                if (changed_now) ARANGE <= range_s;
                applying <= changed_now;
                changed  <= 1'b0;
            end else begin
                changed <= changed_now;
            end
            DEM   <= (next_cnt <= 5'd2) ? 11'd1 : {DEM[9:0], DEM[10]};
            if (frame_cnt == 5'(FRAME - 1) && !RST) first_frame <= 1'b0;
        end
endmodule
