// Start-up timing with small values, for the cold-start model's known answer.

// START-UP
localparam int T_BIAS    = 40;    // bias
localparam int T_VCO     = 20;
localparam int T_DIV     = 4;

// BAND SEARCH
localparam int T_STEP    = 10;
localparam int WIN       = 64;
localparam int DEAD_DIFF = 3;
localparam int T_ACK     = 32;

// ACCEPT WINDOW AND RETRIES
localparam int T_SETTLE  = 50;
localparam int RETRY_MAX = 3;

// MASK
localparam logic [15:0] MASK_RESET = 16'h00ff;
