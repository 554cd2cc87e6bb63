package kutqa_pkg;

    // sequencer states
    localparam logic [3:0] SEQ_HALT    = 4'd0;
    localparam logic [3:0] SEQ_STARTUP = 4'd1;
    localparam logic [3:0] SEQ_PHASE   = 4'd2;
    localparam logic [3:0] SEQ_DUTY0   = 4'd3;
    localparam logic [3:0] SEQ_CHECK0  = 4'd4;
    localparam logic [3:0] SEQ_DUTY90  = 4'd5;
    localparam logic [3:0] SEQ_CHECK90 = 4'd6;
    localparam logic [3:0] SEQ_SKEW_A  = 4'd7;
    localparam logic [3:0] SEQ_CHECK_A = 4'd8;
    localparam logic [3:0] SEQ_SKEW_B  = 4'd9;
    localparam logic [3:0] SEQ_CHECK_B = 4'd10;
    localparam logic [3:0] SEQ_APPLY   = 4'd11;
    localparam logic [3:0] SEQ_DONE    = 4'd12;
    localparam logic [3:0] SEQ_FAIL    = 4'd13;

    // training states
    localparam logic [2:0] TRAIN_HALT    = 3'd0;
    localparam logic [2:0] TRAIN_SWEEP0  = 3'd1;
    localparam logic [2:0] TRAIN_SWEEP90 = 3'd2;
    localparam logic [2:0] TRAIN_PICK    = 3'd3;
    localparam logic [2:0] TRAIN_VERIFY  = 3'd4;
    localparam logic [2:0] TRAIN_DONE    = 3'd5;
    localparam logic [2:0] TRAIN_FAIL    = 3'd6;
    localparam logic [2:0] TRAIN_PLACE   = 3'd7;

    // causes of failure
    localparam logic [3:0] CAUSE_NONE           = 4'd0;
    localparam logic [3:0] CAUSE_DUTY0_LOW      = 4'd1;
    localparam logic [3:0] CAUSE_DUTY0_HIGH     = 4'd2;
    localparam logic [3:0] CAUSE_DUTY90_LOW     = 4'd3;
    localparam logic [3:0] CAUSE_DUTY90_HIGH    = 4'd4;
    localparam logic [3:0] CAUSE_SKEW_LOW       = 4'd5;
    localparam logic [3:0] CAUSE_SKEW_HIGH      = 4'd6;
    localparam logic [3:0] CAUSE_DUTY0_BRACKET  = 4'd7;
    localparam logic [3:0] CAUSE_DUTY90_BRACKET = 4'd8;
    localparam logic [3:0] CAUSE_SKEW_A_BRACKET = 4'd9;
    localparam logic [3:0] CAUSE_SKEW_B_BRACKET = 4'd10;
    localparam logic [3:0] CAUSE_TIMEOUT        = 4'd11;
    localparam logic [3:0] CAUSE_NO_WINDOW0     = 4'd12;
    localparam logic [3:0] CAUSE_NO_WINDOW90    = 4'd13;
    localparam logic [3:0] CAUSE_NO_ORDER       = 4'd14;
    localparam logic [3:0] CAUSE_NO_PITCH       = 4'd15;

endpackage
