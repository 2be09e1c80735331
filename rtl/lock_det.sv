// lock_det: lock detector (Inskew architecture, section Logic; design review DR5).
// While enabled (loop closed) it counts clk_div over windows of 32 reference cycles, one
// after another through meas. A window is good when its count is 31 to 33 (the +-1 covers
// the synchronisers' one-edge uncertainty at each end of the window when the two clocks
// share frequency and phase) and lockwin's early and late, synchronised, were both low
// at every reference cycle since the previous window ended (so no cycle goes unwatched,
// including the handshake gap between windows). Lock after GOOD_N good windows in a row;
// once locked, BAD_N bad windows in a row clear lock and pulse lost (seq then relocks, L4).
module lock_det #(
  parameter int GOOD_N = 5,
  parameter int BAD_N  = 2
) (
  input  logic       clk,            // clk_ref
  input  logic       rst_n,
  input  logic       en,             // loop closed; low clears the detector
  input  logic       early_s,        // lockwin's flags through sync2
  input  logic       late_s,
  output logic       m_start,        // to meas (settle 0, len 32)
  input  logic       m_done,
  input  logic [9:0] m_cnt,
  input  logic       m_tmo,
  output logic       lock,
  output logic       lost            // one-cycle pulse: lock was lost
);
  localparam logic [9:0] CNT_LO = 10'd31;
  localparam logic [9:0] CNT_HI = 10'd33;

  logic       busy;                  // a window is under way in meas
  logic       el_seen;               // early or late seen in this window
  logic       good;
  logic [2:0] n_good;
  logic [1:0] n_bad;

  assign good = !m_tmo && (m_cnt >= CNT_LO) && (m_cnt <= CNT_HI) && !el_seen
                && !early_s && !late_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      el_seen <= 1'b0;
      n_good  <= '0;
      n_bad   <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
      m_start <= 1'b0;
    end else if (!en) begin
      busy    <= 1'b0;
      el_seen <= 1'b0;
      n_good  <= '0;
      n_bad   <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
      m_start <= 1'b0;
    end else begin
      m_start <= 1'b0;
      lost    <= 1'b0;
      if (!busy) begin
        m_start <= 1'b1;
        busy    <= 1'b1;
      end
      if (busy && m_done) begin
        busy    <= 1'b0;
        el_seen <= 1'b0;             // this cycle's flags belong to the window that ended
        if (good) begin
          n_bad <= '0;
          if (!lock) begin
            if (n_good == 3'(GOOD_N - 1)) begin
              lock   <= 1'b1;
              n_good <= '0;
            end else begin
              n_good <= n_good + 1'b1;
            end
          end
        end else begin
          n_good <= '0;
          if (lock) begin
            if (n_bad == 2'(BAD_N - 1)) begin
              lock  <= 1'b0;
              lost  <= 1'b1;
              n_bad <= '0;
            end else begin
              n_bad <= n_bad + 1'b1;
            end
          end
        end
      end else if (early_s || late_s) begin
        el_seen <= 1'b1;
      end
    end
  end
endmodule
