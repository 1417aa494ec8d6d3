// Waits, windows and limits of the start-up sequence, in clk_ctl cycles (10 ns).

// START-UP
localparam int T_BIAS      = 100;   // bias cell settles after bias_en
localparam int T_VCO       = 50;    // tail filter and amplitude after vco_en
localparam int T_DIV       = 8;     // dividers out of reset before the first count

// BAND SEARCH
localparam int T_STEP      = 30;    // after each band change, vtune held at vmid
localparam int WIN         = 128;   // search window; one count is 50 MHz at the oscillator
localparam int DEAD_DIFF   = 4;     // codes 0 and 15 must count at least this far apart
localparam int T_ACK       = 64;    // longest wait for the counter's handshake

// ACCEPT WINDOW AND RETRIES
localparam int T_SETTLE    = 200;   // hold low, loop settling before va_lo and va_hi are read
localparam int RETRY_MAX   = 2;

// LOCK DETECTION
localparam int WIN_LOCK    = 32;
localparam int LOCK_TOL    = 1;     // counts of 32 within this
localparam int LOCK_RUN    = 4;     // windows in a row for lock
localparam int WIN_TRACK   = 128;
localparam int TRACK_TOL   = 2;     // a 128-cycle window off by this much is loss of lock
localparam int T_SAMPLE    = 16;    // vt_lo and vt_hi sampled this often
localparam int VT_RUN      = 2;     // samples in a row outside the window for loss of lock

// CLK_CTL WATCHDOG
localparam int BEAT        = 4;     // the heartbeat toggles every BEAT cycles
localparam int T_WATCHDOG  = 16;    // fb2 cycles without a heartbeat edge before locked falls

// MASK
// Ten pairs, not eight, because the array alone carries the oscillator and needs ten for a start-up
// loop gain of 2.5 at slow_hot.
localparam int K_SEL       = 10;    // pairs a mask must enable
localparam logic [15:0] MASK_RESET = 16'((1 << K_SEL) - 1);  // the lowest K_SEL pairs

// LOCK TIMEOUT
localparam int T_LOCK_WAIT = 1000;  // from the end of the search to the lock flag, else cal_fail
