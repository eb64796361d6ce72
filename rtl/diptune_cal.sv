`timescale 1ns / 1ps

module diptune_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic [9:0] target,
  input  logic       comp_out,
  output logic [5:0] code,
  output logic       osc_en,
  output logic       kick,
  output logic       comp_en,
  output logic       cal_done,
  output logic       cal_range,
  output logic       cal_fault,
  output logic       hold
);

  localparam logic [5:0]  CODE_RESET      = 6'd32;
  localparam logic [2:0]  KICK_CYCLES     = 3'd4;
  localparam logic [3:0]  STARTUP_PERIODS = 4'd8;
  localparam logic [3:0]  DISCARD_PERIODS = 4'd2;
  localparam logic [3:0]  COUNT_PERIODS   = 4'd8;
  localparam logic [7:0]  WATCHDOG_CYCLES = 8'd150;
  localparam logic [12:0] TIMEOUT_CYCLES  = 13'd5000;
  localparam logic [6:0]  HOLD_CYCLES     = 7'd100;

  typedef enum logic [2:0] {
    IDLE,
    KICK,
    STARTUP,
    DISCARD,
    COUNT,
    RINGDOWN
  } state_t;

  state_t state;

  // cal_en synchroniser on the free clock
  logic cal_en_meta, cal_en_sync, cal_en_last;
  logic start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en_meta <= 1'b0;
      cal_en_sync <= 1'b0;
      cal_en_last <= 1'b0;
    end else begin
      cal_en_meta <= cal_en;
      cal_en_sync <= cal_en_meta;
      cal_en_last <= cal_en_sync;
    end
  end

  assign start = cal_en_sync & ~cal_en_last;

  // clock gate
  // the enable is high through reset, because a reset that is low from time zero (d_cosim) gives
  // the flip-flops no reset edge and they then reset only on clock edges. start_pending keeps the
  // gate open on the cycle after hold falls, when IDLE takes a start asked for during hold
  logic start_pending;
  logic clock_enable, gated_clk;

  assign clock_enable = !rst_n || hold || start_pending || state != IDLE || start;

  // every simulator of the project runs the kit's own Verilog model of the cell
  sg13g2_lgcp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_enable),
    .GCLK (gated_clk)
  );

  // comparator synchroniser
  // it stays on the gated clock. The gate is closed only in IDLE, where comp_en holds comp_out low,
  // and the four kick cycles flush the synchroniser before STARTUP counts an edge
  logic comp_meta, comp_sync, comp_last;
  logic comp_rise, comp_edge;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
      comp_last <= 1'b0;
    end else begin
      comp_meta <= comp_out;
      comp_sync <= comp_meta;
      comp_last <= comp_sync;
    end
  end

  // hold keeps the filter's integrators at VCM and its servos at mid through reset and for
  // HOLD_CYCLES after it, because at the slow corner the supply ramp can otherwise start a
  // large-signal limit cycle. A calibration asked for meanwhile starts when hold falls.
  logic [6:0] hold_timer;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      hold          <= 1'b1;
      hold_timer    <= 7'd0;
      start_pending <= 1'b0;
    end else begin
      if (hold) begin
        hold_timer <= hold_timer + 7'd1;
        if (hold_timer == HOLD_CYCLES - 7'd1)
          hold <= 1'b0;
      end
      if (start && hold)
        start_pending <= 1'b1;
      else if (!hold)
        start_pending <= 1'b0;
    end
  end

  assign comp_rise = comp_sync & ~comp_last;
  assign comp_edge = comp_sync ^ comp_last;

  // search state
  logic [2:0]  kick_timer;
  logic [3:0]  periods;
  logic [9:0]  count;
  logic [9:0]  count_kept, count_rejected;
  logic        any_kept, any_rejected;
  logic [5:0]  kept;
  logic [2:0]  bit_index;
  logic        final_window;
  logic [7:0]  watchdog;
  logic        retried;
  logic [12:0] elapsed;
  logic [11:0] ringdown, ringdown_cycles;

  logic [5:0]  trial_bit;
  logic        slow;
  logic [9:0]  error_kept, error_rejected;

  // the ring-down's time constant 2Q/w0 is proportional to the period, so the wait after the
  // restore is 2.375 target counts (500 cycles at 38 kHz)
  assign ringdown_cycles = {1'b0, target, 1'b0} + {4'd0, target[9:2]} + {5'd0, target[9:3]};

  assign trial_bit = 6'd1 << bit_index;
  assign slow      = count > target;

  // a kept code always counted above the target, a rejected one at or below it
  assign error_kept     = count_kept - target;
  assign error_rejected = target - count_rejected;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      code           <= CODE_RESET;
      osc_en         <= 1'b0;
      kick           <= 1'b0;
      comp_en        <= 1'b0;
      cal_done       <= 1'b0;
      cal_range      <= 1'b0;
      cal_fault      <= 1'b0;
      kick_timer     <= 3'd0;
      periods        <= 4'd0;
      count          <= 10'd0;
      count_kept     <= 10'd0;
      count_rejected <= 10'd0;
      any_kept       <= 1'b0;
      any_rejected   <= 1'b0;
      kept           <= 6'd0;
      bit_index      <= 3'd5;
      final_window   <= 1'b0;
      watchdog       <= 8'd0;
      retried        <= 1'b0;
      elapsed        <= 13'd0;
      ringdown       <= 12'd0;
    end else begin

      // oscillation watchdogs
      if (osc_en) begin
        elapsed  <= elapsed + 13'd1;
        watchdog <= comp_edge ? 8'd0 : watchdog + 8'd1;
      end

      if (state == COUNT && count != 10'h3ff)
        count <= count + 10'd1;

      case (state)
        IDLE: begin
          if ((start || start_pending) && !hold) begin
            state     <= KICK;
            cal_done  <= 1'b0;
            cal_range <= 1'b0;
            cal_fault <= 1'b0;
            retried   <= 1'b0;
            elapsed   <= 13'd0;
            watchdog  <= 8'd0;
            osc_en    <= 1'b1;
            comp_en   <= 1'b1;
            kick      <= 1'b1;
            code      <= CODE_RESET;
            kick_timer   <= 3'd1;
            kept         <= 6'd0;
            bit_index    <= 3'd5;
            any_kept     <= 1'b0;
            any_rejected <= 1'b0;
            final_window <= 1'b0;
          end
        end

        KICK: begin
          if (kick_timer == KICK_CYCLES) begin
            kick    <= 1'b0;
            periods <= 4'd0;
            state   <= STARTUP;
          end else begin
            kick_timer <= kick_timer + 3'd1;
          end
        end

        STARTUP: begin
          if (comp_rise) begin
            if (periods == STARTUP_PERIODS - 4'd1) begin
              periods <= 4'd0;
              code    <= trial_bit;
              state   <= DISCARD;
            end else begin
              periods <= periods + 4'd1;
            end
          end
        end

        // the count starts on the edge that closes the last discarded period
        DISCARD: begin
          if (comp_rise) begin
            if (periods == DISCARD_PERIODS - 4'd1) begin
              periods <= 4'd0;
              count   <= 10'd1;
              state   <= COUNT;
            end else begin
              periods <= periods + 4'd1;
            end
          end
        end

        COUNT: begin
          if (comp_rise) begin
            if (periods == COUNT_PERIODS - 4'd1) begin
              periods <= 4'd0;

              if (final_window) begin
                // seventh window at code 0
                osc_en   <= 1'b0;
                comp_en  <= 1'b0;
                ringdown <= 12'd1;
                state    <= RINGDOWN;
                if (count < target) begin
                  code      <= 6'd0;
                  cal_range <= 1'b1;
                end else if (count - target <= error_rejected) begin
                  code <= 6'd0;
                end else begin
                  code <= 6'd1;
                end

              end else begin
                // bit decision
                if (slow) begin
                  kept       <= kept | trial_bit;
                  count_kept <= count;
                  any_kept   <= 1'b1;
                end else begin
                  count_rejected <= count;
                  any_rejected   <= 1'b1;
                end

                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 3'd1;
                  code      <= (slow ? (kept | trial_bit) : kept) | (trial_bit >> 1);
                  state     <= DISCARD;
                end else if (slow && !any_rejected) begin
                  code      <= 6'd63;
                  cal_range <= 1'b1;
                  osc_en    <= 1'b0;
                  comp_en   <= 1'b0;
                  ringdown  <= 12'd1;
                  state     <= RINGDOWN;
                end else if (!slow && !any_kept) begin
                  code         <= 6'd0;
                  final_window <= 1'b1;
                  state        <= DISCARD;
                end else begin
                  // final bracket
                  osc_en   <= 1'b0;
                  comp_en  <= 1'b0;
                  ringdown <= 12'd1;
                  state    <= RINGDOWN;
                  if (slow) begin
                    if (count - target <= error_rejected)
                      code <= kept | 6'd1;
                    else
                      code <= kept + 6'd2;
                  end else begin
                    if (error_kept <= target - count)
                      code <= kept;
                    else
                      code <= kept | 6'd1;
                  end
                end
              end

            end else begin
              periods <= periods + 4'd1;
            end
          end
        end

        RINGDOWN: begin
          if (ringdown == ringdown_cycles) begin
            cal_done <= 1'b1;
            state    <= IDLE;
          end else begin
            ringdown <= ringdown + 12'd1;
          end
        end

        default: state <= IDLE;
      endcase

      // watchdog and timeout override the search
      if (osc_en) begin
        if (elapsed == TIMEOUT_CYCLES - 13'd1 ||
            (watchdog == WATCHDOG_CYCLES - 8'd1 && !comp_edge && retried)) begin
          state     <= IDLE;
          code      <= CODE_RESET;
          osc_en    <= 1'b0;
          comp_en   <= 1'b0;
          kick      <= 1'b0;
          cal_fault <= 1'b1;
          cal_range <= 1'b0;
        end else if (watchdog == WATCHDOG_CYCLES - 8'd1 && !comp_edge) begin
          state        <= KICK;
          retried      <= 1'b1;
          watchdog     <= 8'd0;
          kick         <= 1'b1;
          code         <= CODE_RESET;
          kick_timer   <= 3'd1;
          kept         <= 6'd0;
          bit_index    <= 3'd5;
          any_kept     <= 1'b0;
          any_rejected <= 1'b0;
          final_window <= 1'b0;
        end
      end

    end
  end

endmodule
