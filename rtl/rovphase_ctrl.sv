`timescale 1ns / 1ps

module rovphase_ctrl (
    input  logic       clk_ctrl,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       fb_cnt,
    input  logic       cmp_out,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic       bias_en,
    output logic       ring_en,
    output logic       div_rst,
    output logic [3:0] band,
    output logic [3:0] preset,
    output logic       hold,
    output logic       cp_en,
    output logic       locked,
    output logic       cal_fail,
    output logic [7:0] reg_rdata
);

  // timing in clk_ctrl cycles of 12.8 ns
  localparam int BIAS_WAIT = 156;
  localparam int TRIAL_WAIT = 39;
  localparam int WINDOW = 128;
  localparam int TARGET = 128;
  localparam int RING_START = 8;
  localparam int ANCHOR = 8;
  localparam int SETTLE = 78;
  localparam int LOCK_CYCLES = 32;
  localparam int LOCK_TIMEOUT = 1563;
  localparam int TRACK_PERIOD = 64;

  localparam logic [3:0] PRESET_MID = 4'd8;
  localparam logic [3:0] PRESET_BELOW_MID = 4'd7;
  localparam logic [3:0] PRESET_BOTTOM = 4'd0;
  localparam logic [3:0] PRESET_TOP = 4'd15;
  // the count lags the ring by three cycles (two synchroniser flops and the edge register), so the search tap
  // steps up three cycles before the middle of the count to give each tap half of the counted edges
  localparam int TAP_STEP = WINDOW / 2 - 3;
  localparam logic [7:0] FINE_LOW_RESET = 8'd120;
  localparam logic [7:0] FINE_HIGH_RESET = 8'd137;

  // register map
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND = 4'h2;
  localparam logic [3:0] ADDR_PRESET = 4'h3;
  localparam logic [3:0] ADDR_FINE_LOW = 4'h4;
  localparam logic [3:0] ADDR_FINE_HIGH = 4'h5;
  localparam logic [3:0] ADDR_COUNT = 4'h6;

  localparam logic [3:0] S_BIAS = 4'd0;
  localparam logic [3:0] S_TRIAL_WAIT = 4'd1;
  localparam logic [3:0] S_TRIAL_COUNT = 4'd2;
  localparam logic [3:0] S_ALIGN = 4'd3;
  localparam logic [3:0] S_RELEASE = 4'd4;
  localparam logic [3:0] S_RUN = 4'd5;
  localparam logic [3:0] S_LOCKED = 4'd6;
  localparam logic [3:0] S_FAILED = 4'd7;
  localparam logic [3:0] S_STANDBY = 4'd8;

  function automatic logic [4:0] gray_to_binary(input logic [4:0] gray);
    logic [4:0] binary;
    binary[4] = gray[4];
    for (int bit_index = 3; bit_index >= 0; bit_index--) binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
    return binary;
  endfunction

  function automatic logic [4:0] gray_increment(input logic [4:0] gray);
    logic [4:0] binary;
    binary = gray_to_binary(gray) + 5'd1;
    return binary ^ (binary >> 1);
  endfunction

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // gray counters of fb_cnt edges
  // the release of reset_n is not timed against fb_cnt; the ring is off for the whole bias wait after reset, so
  // fb_cnt is still when it comes
  logic [4:0] rise_gray, fall_gray;

  always_ff @(posedge fb_cnt or negedge reset_n)
    if (!reset_n) rise_gray <= '0;
    else rise_gray <= gray_increment(rise_gray);

  always_ff @(negedge fb_cnt or negedge reset_n)
    if (!reset_n) fall_gray <= '0;
    else fall_gray <= gray_increment(fall_gray);

  // synchronisers into clk_ctrl
  logic [4:0] rise_meta, rise_sync, fall_meta, fall_sync;
  logic [1:0] standby_sync, compare_sync;

  always_ff @(posedge clk_ctrl or negedge reset_n)
    if (!reset_n) begin
      rise_meta <= '0;
      rise_sync <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
      standby_sync <= '0;
      compare_sync <= '0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
      standby_sync <= {standby_sync[0], standby};
      compare_sync <= {compare_sync[0], cmp_out};
    end

  // edges seen since the last cycle
  logic [4:0] rise_total, fall_total, rise_step, fall_step;

  always_ff @(posedge clk_ctrl or negedge reset_n)
    if (!reset_n) begin
      rise_total <= '0;
      fall_total <= '0;
    end else begin
      rise_total <= gray_to_binary(rise_sync);
      fall_total <= gray_to_binary(fall_sync);
    end

  assign rise_step = gray_to_binary(rise_sync) - rise_total;
  assign fall_step = gray_to_binary(fall_sync) - fall_total;

  // registers and state
  logic [3:0]  state;
  logic [10:0] timer, timer_next;
  logic [2:0]  trial;
  logic [8:0]  window_count, first_count, kept_count;
  logic [7:0]  fine_low, fine_high;
  logic        calibrated, lost, searching, search_relock, range_fail;
  logic signed [5:0] slip, lock_value;
  logic [5:0]  lock_run, track_timer;
  logic [3:0]  preset_kept;

  // window count and the search decision
  logic [8:0] count_now;
  logic [8:0] first_error, next_error;

  assign count_now = (window_count + rise_step < window_count) ? 9'd511 : window_count + rise_step;
  assign first_error = (first_count > TARGET) ? first_count - TARGET : TARGET - first_count;
  assign next_error = (count_now > TARGET) ? count_now - TARGET : TARGET - count_now;

  // running difference of cycles and edges, two edges of fb_cnt to a cycle
  logic signed [7:0] slip_sum;
  logic signed [5:0] slip_next, lock_drift;
  logic              slip_small, drifted;

  assign slip_sum = slip + 8'sd2 - $signed({3'b000, rise_step}) - $signed({3'b000, fall_step});
  assign slip_next = (slip_sum > 8'sd31) ? 6'sd31 : (slip_sum < -8'sd31) ? -6'sd31 : slip_sum[5:0];
  assign slip_small = (slip_next >= -6'sd1) && (slip_next <= 6'sd1);
  assign lock_drift = slip_next - lock_value;
  assign drifted = (lock_drift >= 6'sd2) || (lock_drift <= -6'sd2);

  // range check while the loop runs
  // the comparator looks at tap 0 for 16 cycles and at tap 15 for the next 16, and only its last answer of each
  // counts, sampled 14 cycles (179 ns) after the tap changed, because the tap itself must first swing 0.34 V
  // through the ladder and the multiplexer
  logic range_check, outside;

  assign timer_next = timer + 11'd1;
  assign range_check = (timer[3:0] == 4'hf);
  assign outside = range_check && (timer[4] ? compare_sync[1] : !compare_sync[1]);

  // write decode
  logic write_control, write_status, write_band, write_preset, write_fine_low, write_fine_high;
  logic start_request, running;

  assign write_control = reg_we && (reg_addr == ADDR_CONTROL);
  assign write_status = reg_we && (reg_addr == ADDR_STATUS);
  assign write_band = reg_we && (reg_addr == ADDR_BAND);
  assign write_preset = reg_we && (reg_addr == ADDR_PRESET);
  assign write_fine_low = reg_we && (reg_addr == ADDR_FINE_LOW);
  assign write_fine_high = reg_we && (reg_addr == ADDR_FINE_HIGH);
  assign start_request = write_control && reg_wdata[0];
  assign running = (state != S_BIAS) && (state != S_STANDBY);

  always_ff @(posedge clk_ctrl or negedge reset_n) begin : sequencer
    logic begin_search;

    begin_search = 1'b0;
    if (!reset_n) begin
      state <= S_BIAS;
      timer <= '0;
      trial <= '0;
      bias_en <= 1'b0;
      ring_en <= 1'b0;
      div_rst <= 1'b1;
      hold <= 1'b1;
      cp_en <= 1'b0;
      band <= 4'b1000;
      preset <= PRESET_MID;
      locked <= 1'b0;
      cal_fail <= 1'b0;
      calibrated <= 1'b0;
      lost <= 1'b0;
      searching <= 1'b0;
      search_relock <= 1'b0;
      range_fail <= 1'b0;
      window_count <= '0;
      first_count <= '0;
      kept_count <= '0;
      fine_low <= FINE_LOW_RESET;
      fine_high <= FINE_HIGH_RESET;
      slip <= '0;
      lock_value <= '0;
      lock_run <= '0;
      track_timer <= '0;
      preset_kept <= PRESET_MID;
    end else begin
      bias_en <= 1'b1;
      if (timer != '1) timer <= timer_next;

      // registers without side effects
      if (write_fine_low) fine_low <= reg_wdata;
      if (write_fine_high) fine_high <= reg_wdata;
      if (write_status && reg_wdata[2]) lost <= 1'b0;

      if (standby_sync[1] && state != S_BIAS) begin
        // standby: ring, pump and dividers off, codes kept
        state <= S_STANDBY;
        ring_en <= 1'b0;
        div_rst <= 1'b1;
        hold <= 1'b1;
        cp_en <= 1'b0;
        locked <= 1'b0;
        searching <= 1'b0;
        if (write_band) begin
          band <= reg_wdata[3:0];
          calibrated <= 1'b1;
          cal_fail <= 1'b0;
        end
        if (write_preset) preset <= reg_wdata[3:0];
        else if (state == S_RUN) preset <= preset_kept;
        if (start_request) begin
          calibrated <= 1'b0;
          cal_fail <= 1'b0;
        end

      end else if (write_band && running) begin
        // relock at the written code, as on a wake
        state <= S_ALIGN;
        timer <= '0;
        band <= reg_wdata[3:0];
        if (write_preset) preset <= reg_wdata[3:0];
        else if (state == S_RUN) preset <= preset_kept;
        calibrated <= 1'b1;
        cal_fail <= 1'b0;
        searching <= 1'b0;
        search_relock <= 1'b0;
        range_fail <= 1'b0;
        ring_en <= 1'b1;
        div_rst <= 1'b1;
        hold <= 1'b1;
        cp_en <= 1'b0;
        locked <= 1'b0;

      end else if (start_request && running) begin
        begin_search = 1'b1;

      end else begin
        if (write_preset) begin
          preset <= reg_wdata[3:0];
          preset_kept <= reg_wdata[3:0];
        end
        if (write_band) begin
          band <= reg_wdata[3:0];
          calibrated <= 1'b1;
          cal_fail <= 1'b0;
        end
        if (start_request) begin
          calibrated <= 1'b0;
          cal_fail <= 1'b0;
        end

        case (state)
          S_BIAS:
          if (timer == BIAS_WAIT - 1) begin
            timer <= '0;
            if (standby_sync[1]) state <= S_STANDBY;
            else if ((calibrated || write_band) && !start_request) begin
              state <= S_ALIGN;
              search_relock <= 1'b0;
              ring_en <= 1'b1;
            end else begin_search = 1'b1;
          end

          S_STANDBY:
          begin
            timer <= '0;
            if ((calibrated || cal_fail) && !start_request) begin
              // wake at the stored code, back to the failed state after cal_fail
              state <= S_ALIGN;
              search_relock <= 1'b0;
              ring_en <= 1'b1;
            end else begin_search = 1'b1;
          end

          S_TRIAL_WAIT:
          if (timer == TRIAL_WAIT - 1) begin
            state <= S_TRIAL_COUNT;
            timer <= '0;
            window_count <= '0;
          end

          S_TRIAL_COUNT:
          if (timer != WINDOW - 1) begin
            window_count <= count_now;
            if (timer == TAP_STEP) preset <= PRESET_MID;
          end else begin
            state <= S_TRIAL_WAIT;
            timer <= '0;
            trial <= trial + 3'd1;
            preset <= PRESET_BELOW_MID;
            case (trial)
              3'd0, 3'd1, 3'd2, 3'd3: begin
                // successive approximation, a fast ring clears the bit
                if (count_now > TARGET) band[3-trial] <= 1'b0;
                if (trial != 3'd3) band[2-trial] <= 1'b1;
              end
              3'd4: begin
                first_count <= count_now;
                if (band != 4'd15) band <= band + 4'd1;
                else begin
                  state <= S_ALIGN;
                  preset <= PRESET_MID;
                  kept_count <= count_now;
                  search_relock <= 1'b1;
                  range_fail <= (count_now < fine_low) || (count_now > fine_high);
                end
              end
              default: begin
                // keep the code whose count is nearer the target
                state <= S_ALIGN;
                preset <= PRESET_MID;
                search_relock <= 1'b1;
                if (next_error < first_error) begin
                  kept_count <= count_now;
                  range_fail <= (count_now < fine_low) || (count_now > fine_high);
                end else begin
                  band <= band - 4'd1;
                  kept_count <= first_count;
                  range_fail <= (first_count < fine_low) || (first_count > fine_high);
                end
              end
            endcase
          end

          S_ALIGN:
          begin
            div_rst <= 1'b1;
            if (search_relock || timer == RING_START - 1) begin
              state <= S_RELEASE;
              timer <= '0;
            end
          end

          S_RELEASE:
          begin
            div_rst <= 1'b0;
            if (!div_rst) begin
              // changeover one cycle after the divider release
              hold <= 1'b0;
              cp_en <= 1'b1;
              timer <= '0;
              slip <= '0;
              lock_run <= '0;
              if (!write_preset) preset_kept <= preset;
              if (cal_fail) state <= S_FAILED;
              else if (search_relock && range_fail) begin
                state <= S_FAILED;
                cal_fail <= 1'b1;
                searching <= 1'b0;
              end else state <= S_RUN;
            end
          end

          S_RUN:
          begin
            // the slip is zeroed until the synchronisers show the restarted divider
            slip <= (timer < ANCHOR) ? 6'sd0 : slip_next;
            // hold is low, so the preset code only picks the comparator's tap; the stored code comes back at lock
            preset <= timer_next[4] ? PRESET_TOP : PRESET_BOTTOM;
            if (timer >= SETTLE) lock_run <= (slip_small && !outside) ? lock_run + 6'd1 : 6'd0;
            if (timer >= SETTLE && slip_small && !outside && lock_run == LOCK_CYCLES - 1) begin
              state <= S_LOCKED;
              locked <= 1'b1;
              calibrated <= 1'b1;
              searching <= 1'b0;
              lock_value <= slip_next;
              track_timer <= '0;
              preset <= write_preset ? reg_wdata[3:0] : preset_kept;
            end else if (timer == LOCK_TIMEOUT - 1) begin
              if (search_relock) begin
                state <= S_FAILED;
                cal_fail <= 1'b1;
                searching <= 1'b0;
                preset <= write_preset ? reg_wdata[3:0] : preset_kept;
              end else begin_search = 1'b1;
            end
          end

          S_LOCKED:
          begin
            slip <= slip_next;
            if (drifted) begin
              lost <= 1'b1;
              begin_search = 1'b1;
            end else begin
              track_timer <= track_timer + 6'd1;
              if (track_timer == TRACK_PERIOD - 1 && !write_preset) begin
                if (compare_sync[1] && preset != 4'd15) preset <= preset + 4'd1;
                else if (!compare_sync[1] && preset != 4'd0) preset <= preset - 4'd1;
              end
            end
          end

          default: ;
        endcase
      end

      // a new band search from the middle code, with the preset holding vctrl at the taps either side of vmid
      if (begin_search) begin
        state <= S_TRIAL_WAIT;
        timer <= '0;
        trial <= '0;
        band <= 4'b1000;
        preset <= PRESET_BELOW_MID;
        ring_en <= 1'b1;
        div_rst <= 1'b0;
        hold <= 1'b1;
        cp_en <= 1'b0;
        locked <= 1'b0;
        cal_fail <= 1'b0;
        calibrated <= 1'b0;
        searching <= 1'b1;
      end
    end
  end

  // read port, combinational from the registers
  logic [7:0] count_byte;

  assign count_byte = (kept_count > 9'd255) ? 8'd255 : kept_count[7:0];

  always_comb
    case (reg_addr)
      ADDR_STATUS: reg_rdata = {3'b000, searching, calibrated, lost, cal_fail, locked};
      ADDR_BAND: reg_rdata = {4'b0000, band};
      ADDR_PRESET: reg_rdata = {4'b0000, preset};
      ADDR_FINE_LOW: reg_rdata = fine_low;
      ADDR_FINE_HIGH: reg_rdata = fine_high;
      ADDR_COUNT: reg_rdata = count_byte;
      default: reg_rdata = 8'h00;
    endcase

endmodule
