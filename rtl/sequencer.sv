// Power-down, wake-up and transmit sequencer of the ARETA receive path.

module sequencer #(
    parameter int BIAS_CYCLES    = 24,   // at least RETURN_CYCLES
    parameter int SETTLE_CYCLES  = 12,
    parameter int UNCLAMP_CYCLES = 1,
    parameter int RETURN_CYCLES  = 24,
    parameter int RELEASE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       tx_en,
    input  logic [1:0] g_in,
    output logic       bias_en,
    output logic       fast,
    output logic       sw_on,
    output logic       rtz,
    output logic       clamp,
    output logic       rst,
    output logic       ready,
    output logic [1:0] g
);

    // STATE ENCODING
    // Each code is {after_transmit, bias_en, sw_on, rtz, clamp, rst}, so the switch,
    // clamp and reset controls come from flip-flops. TRANSMIT is the only code with
    // sw_on low.
    typedef enum logic [5:0] {
        OFF      = 6'b0_0_1_1_1_1,
        BIAS     = 6'b0_1_1_1_1_1,
        SETTLE   = 6'b0_1_1_0_1_1,
        UNCLAMP  = 6'b0_1_1_0_0_1,
        LISTEN   = 6'b0_1_1_0_0_0,
        TRANSMIT = 6'b1_1_0_1_1_1,
        RETURN   = 6'b1_1_1_1_1_1,
        RELEASE  = 6'b1_1_1_0_1_1
    } state_t;

    // PD clears every flip-flop, so a wake-up cannot tell whether a burst ended just
    // before it. BIAS keeps rtz on for a whole RETURN count to cover that case.
    if (BIAS_CYCLES < RETURN_CYCLES)
        $error("BIAS_CYCLES is shorter than RETURN_CYCLES");

    state_t state, next_state;
    logic [4:0] count;
    logic count_done;
    logic in_transmit;
    logic awake_clk;
    logic gated_clk;

    assign in_transmit = state == TRANSMIT;

    // WAKE SYNCHRONISER
    // PD resets every flip-flop through wake at once; only its release waits for the
    // free-running clock.
    logic [1:0] wake_sync;
    logic wake;

    always_ff @(posedge clk or posedge pd)
        if (pd) wake_sync <= 2'b00;
        else    wake_sync <= {wake_sync[0], 1'b1};

    assign wake = wake_sync[1];

    // CLOCK GATES
    // The kit's gating cell latches its enable while the clock is low, so no runt edge
    // forms, and both enables come from flip-flops. awake_clk stops in power-down, where
    // only the wake synchroniser and this gate see the running clock. gated_clk, taken
    // from it, also stops while the sequencer listens.
    logic clock_enable;

    sky130_fd_sc_hd__dlclkp_1 awake_gate (
        .CLK (clk),
        .GATE(wake),
        .GCLK(awake_clk)
    );

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (awake_clk),
        .GATE(clock_enable),
        .GCLK(gated_clk)
    );

    // TRANSMIT REQUEST
    // TX_EN sets the request at once, with or without a clock, and the request holds
    // the switch in its transmit setting until the state machine has taken it. Asleep,
    // nothing takes it, so it clears when TX_EN falls.
    logic request;
    logic request_n;
    logic request_next;

    assign request_next = request & ~in_transmit;

    sky130_fd_sc_hd__dfbbp_1 request_flop (
        .CLK    (gated_clk),
        .D      (request_next),
        .SET_B  (~tx_en),
        .RESET_B(wake | tx_en),
        .Q      (request),
        .Q_N    (request_n)
    );

    // REQUEST AND TX_EN SYNCHRONISERS
    // The request enters the state machine; TX_EN's level ends TRANSMIT. The request's
    // stages are cleared in TRANSMIT so that a taken request is not seen twice.
    logic [1:0] request_sync;
    logic [1:0] tx_en_sync;
    logic go;
    logic tx_held;

    always_ff @(posedge awake_clk or negedge wake)
        if (!wake)            request_sync <= 2'b00;
        else if (in_transmit) request_sync <= 2'b00;
        else                  request_sync <= {request_sync[0], request};

    always_ff @(posedge awake_clk or negedge wake)
        if (!wake) tx_en_sync <= 2'b00;
        else       tx_en_sync <= {tx_en_sync[0], tx_en};

    assign go      = request_sync[1];
    assign tx_held = tx_en_sync[1];

    assign clock_enable = wake & (state != LISTEN | go);

    // STATE REGISTER
    always_ff @(posedge gated_clk or negedge wake)
        if (!wake) state <= OFF;
        else       state <= next_state;

    // DWELL COUNTER
    always_comb
        case (state)
            BIAS:    count_done = count == 5'(BIAS_CYCLES - 1);
            SETTLE:  count_done = count == 5'(SETTLE_CYCLES - 1);
            UNCLAMP: count_done = count == 5'(UNCLAMP_CYCLES - 1);
            RETURN:  count_done = count == 5'(RETURN_CYCLES - 1);
            RELEASE: count_done = count == 5'(RELEASE_CYCLES - 1);
            default: count_done = 1'b1;
        endcase

    always_ff @(posedge gated_clk or negedge wake)
        if (!wake)                 count <= '0;
        else if (count_done || go) count <= '0;
        else                       count <= count + 5'd1;

    // NEXT STATE
    always_comb begin
        next_state = state;
        if (go && !in_transmit)
            next_state = TRANSMIT;
        else
            case (state)
                OFF:      next_state = BIAS;
                BIAS:     if (count_done) next_state = SETTLE;
                SETTLE:   if (count_done) next_state = UNCLAMP;
                UNCLAMP:  if (count_done) next_state = LISTEN;
                LISTEN:   next_state = LISTEN;
                TRANSMIT: if (!tx_held) next_state = RETURN;
                RETURN:   if (count_done) next_state = RELEASE;
                RELEASE:  if (count_done) next_state = UNCLAMP;
                default:  next_state = OFF;
            endcase
    end

    // GAIN CODE
    // Loaded only while fast is high, so it reaches the capacitor bank with the reset
    // held and at least nine cycles before the reset opens.
    always_ff @(posedge gated_clk or negedge wake)
        if (!wake)                    g <= 2'b00;
        else if (state[4] & state[2]) g <= g_in;

    // OUTPUTS
    assign bias_en = state[4];
    assign sw_on   = state[3] & request_n;
    assign rtz     = state[2] | request;
    assign clamp   = state[1] | request;
    assign rst     = state[0] | request;
    assign fast    = bias_en & rtz;
    assign ready   = ~rst;

endmodule
