`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 25.0;        // 40 MHz
    localparam real WINDOW = 0.5;         // a change this close to a rising edge may land on either side
    localparam real CHECK_DELAY = 2.0;    // outputs are compared this long after the last change
    localparam int  MAX_MODELS = 256;
    localparam int  MAX_ITEMS = 32;
    localparam int  EDGE_LIMIT = 400;     // clock edges that wait_phase waits at most

    localparam int BIAS_CYCLES = 24;
    localparam int SETTLE_CYCLES = 12;
    localparam int UNCLAMP_CYCLES = 1;
    localparam int RETURN_CYCLES = 24;
    localparam int RELEASE_CYCLES = 8;

    // DEVICE UNDER TEST
    logic clk = 1'b0;
    logic pd;               // raised at time zero, so that the RTL sees an edge
    logic tx_en = 1'b0;
    logic [1:0] g_in = 2'b00;
    logic bias_en, fast, sw_on, rtz, clamp, rst, ready;
    logic [1:0] g;

    sequencer dut (
        .clk(clk), .pd(pd), .tx_en(tx_en), .g_in(g_in),
        .bias_en(bias_en), .fast(fast), .sw_on(sw_on), .rtz(rtz), .clamp(clamp),
        .rst(rst), .ready(ready), .g(g)
    );

    wire [8:0] observed = {bias_en, fast, sw_on, rtz, clamp, rst, ready, g};

    // CLOCK
    // The clock can stop at either level. A restart never gives an edge sooner than
    // half a period after the last one.
    logic clock_on = 1'b0;
    realtime next_toggle = 0.0;

    initial forever begin
        wait (clock_on);
        next_toggle = $realtime + PERIOD / 2;
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // REFERENCE MODEL
    // One model is the state of the plan's sequencer: PD release stages, the transmit
    // request and its stages, the TX_EN stages, the state, its dwell and the gain code.
    // A change within WINDOW of a rising edge may be taken on either side of it, so
    // the bench keeps every model that such a change allows and drops those that the
    // outputs rule out.
    typedef enum logic [2:0] {
        OFF, BIAS, SETTLE, UNCLAMP, LISTEN, TRANSMIT, RETURN, RELEASE
    } phase_t;

    typedef struct packed {
        logic [1:0] wake;       // PD release stages, wake[1] is awake
        logic       request;
        logic [1:0] taken;      // request stages, taken[1] starts TRANSMIT
        logic [1:0] held;       // TX_EN stages, held[1] keeps TRANSMIT
        phase_t     phase;
        logic [5:0] dwell;      // edges since the state was entered
        logic [1:0] gain;
    } model_t;

    // input levels are {g_in, tx_en, pd}
    localparam int IN_PD = 0;
    localparam int IN_TX = 1;
    localparam int IN_GAIN = 2;

    // G moves as one code, so a change near an edge gives the old or the new code
    function automatic logic [3:0] with_level(logic [3:0] levels, int input_index,
                                              logic [1:0] value);
        if (input_index == IN_GAIN)
            levels[3:2] = value;
        else
            levels[input_index] = value[0];
        return levels;
    endfunction

    function automatic string phase_name(phase_t phase);
        case (phase)
            OFF:      return "OFF";
            BIAS:     return "BIAS";
            SETTLE:   return "SETTLE";
            UNCLAMP:  return "UNCLAMP";
            LISTEN:   return "LISTEN";
            TRANSMIT: return "TRANSMIT";
            RETURN:   return "RETURN";
            RELEASE:  return "RELEASE";
            default:  return "?";
        endcase
    endfunction

    function automatic model_t reset_model(logic tx);
        model_t m;
        m = '0;
        m.phase = OFF;
        m.request = tx;
        return m;
    endfunction

    function automatic model_t settle_async(model_t m, logic [3:0] levels);
        if (levels[IN_PD]) begin
            m.wake = 2'b00;
            m.taken = 2'b00;
            m.held = 2'b00;
            m.phase = OFF;
            m.dwell = '0;
            m.gain = 2'b00;
        end
        if (levels[IN_TX])
            m.request = 1'b1;
        else if (!m.wake[1])
            m.request = 1'b0;
        return m;
    endfunction

    function automatic model_t enter(model_t m, phase_t phase);
        m.phase = phase;
        m.dwell = '0;
        return m;
    endfunction

    function automatic model_t dwell_or_leave(model_t m, int cycles, phase_t after);
        if (m.dwell + 1 == cycles)
            return enter(m, after);
        m.dwell = m.dwell + 1;
        return m;
    endfunction

    function automatic model_t clock_edge(model_t m, logic [3:0] levels);
        model_t next;
        logic go, keep;
        next = m;
        if (levels[IN_PD])
            return m;
        next.wake = {m.wake[0], 1'b1};
        if (m.wake[1]) begin
            go = m.taken[1];
            keep = m.held[1];
            next.held = {m.held[0], levels[IN_TX]};
            if (m.phase == TRANSMIT) begin
                next.taken = 2'b00;
                next.request = 1'b0;
            end else
                next.taken = {m.taken[0], m.request};
            if (m.phase == BIAS || m.phase == TRANSMIT || m.phase == RETURN)
                next.gain = levels[3:2];
            if (go && m.phase != TRANSMIT)
                next = enter(next, TRANSMIT);
            else
                case (m.phase)
                    OFF:      next = enter(next, BIAS);
                    BIAS:     next = dwell_or_leave(next, BIAS_CYCLES, SETTLE);
                    SETTLE:   next = dwell_or_leave(next, SETTLE_CYCLES, UNCLAMP);
                    UNCLAMP:  next = dwell_or_leave(next, UNCLAMP_CYCLES, LISTEN);
                    LISTEN:   ;
                    TRANSMIT: if (!keep) next = enter(next, RETURN);
                    RETURN:   next = dwell_or_leave(next, RETURN_CYCLES, RELEASE);
                    RELEASE:  next = dwell_or_leave(next, RELEASE_CYCLES, UNCLAMP);
                    default:  ;
                endcase
        end
        return settle_async(next, levels);
    endfunction

    // {bias_en, fast, sw_on, rtz, clamp, rst, ready, g}
    function automatic logic [8:0] model_outputs(model_t m);
        logic [5:0] row;    // bias_en fast sw_on rtz clamp rst
        case (m.phase)
            OFF:      row = 6'b00_1111;
            BIAS:     row = 6'b11_1111;
            SETTLE:   row = 6'b10_1011;
            UNCLAMP:  row = 6'b10_1001;
            LISTEN:   row = 6'b10_1000;
            TRANSMIT: row = 6'b11_0111;
            RETURN:   row = 6'b11_1111;
            RELEASE:  row = 6'b10_1011;
            default:  row = 6'bxx_xxxx;
        endcase
        // the override gives the TRANSMIT row's controls, and fast stays bias_en and
        // rtz together, as in every row of the table
        if (m.request) begin
            row[3:0] = 4'b0111;
            row[4] = row[5];
        end
        return {row, ~row[0], m.gain};
    endfunction

    function automatic bit model_allows(model_t m, logic [8:0] seen);
        return seen === model_outputs(m);
    endfunction

    function automatic string show_outputs(logic [8:0] value);
        return $sformatf("bias_en=%b fast=%b sw_on=%b rtz=%b clamp=%b rst=%b ready=%b g=%b",
                         value[8], value[7], value[6], value[5], value[4], value[3],
                         value[2], value[1:0]);
    endfunction

    // MODEL SETS
    model_t anchor [0:MAX_MODELS-1];
    int anchor_count;
    logic [3:0] anchor_levels;

    model_t result [0:MAX_MODELS-1];
    int result_count;

    // changes not yet settled, in time order, with at most one clock edge
    bit item_edge [0:MAX_ITEMS-1];
    int item_input [0:MAX_ITEMS-1];
    logic [1:0] item_value [0:MAX_ITEMS-1];
    realtime item_time [0:MAX_ITEMS-1];
    int item_count;
    realtime last_item_time;
    event item_added;

    int failures = 0;
    int checks = 0;
    bit lost = 0;           // the model lost the device after a failure, until PD
    string case_name = "power-up";

    task automatic add_result(model_t m);
        for (int i = 0; i < result_count; i++)
            if (result[i] == m)
                return;
        if (result_count == MAX_MODELS) begin
            $display("ERROR: more than %0d models at %.3f ns", MAX_MODELS, $realtime);
            $fatal(1);
        end
        result[result_count] = m;
        result_count++;
    endtask

    task automatic run_order(int count, int edge_index, int edge_slot);
        // edge_slot is the number of changes taken before the edge
        model_t m;
        logic [3:0] levels;
        int applied;
        for (int a = 0; a < anchor_count; a++) begin
            m = anchor[a];
            levels = anchor_levels;
            applied = 0;
            for (int i = 0; i < count; i++) begin
                if (i == edge_index)
                    continue;
                if (applied == edge_slot && edge_index >= 0)
                    m = clock_edge(m, levels);
                levels = with_level(levels, item_input[i], item_value[i]);
                m = settle_async(m, levels);
                applied++;
            end
            if (applied == edge_slot && edge_index >= 0)
                m = clock_edge(m, levels);
            add_result(m);
        end
    endtask

    // every order of the first count items that the window allows, into result
    task automatic evaluate(int count);
        int edge_index, slot_low, slot_high, changes_before;
        result_count = 0;
        edge_index = -1;
        for (int i = 0; i < count; i++)
            if (item_edge[i])
                edge_index = i;
        if (edge_index < 0) begin
            run_order(count, -1, 0);
            return;
        end

        changes_before = edge_index;
        slot_low = changes_before;
        while (slot_low > 0 && item_time[edge_index] - item_time[slot_low - 1] < WINDOW)
            slot_low--;
        slot_high = changes_before;
        while (slot_high < count - 1 && item_time[slot_high + 1] - item_time[edge_index] < WINDOW)
            slot_high++;
        for (int slot = slot_low; slot <= slot_high; slot++)
            run_order(count, edge_index, slot);
    endtask

    task automatic consolidate(int count);
        if (count == 0)
            return;
        evaluate(count);
        for (int i = 0; i < result_count; i++)
            anchor[i] = result[i];
        anchor_count = result_count;
        for (int i = 0; i < count; i++)
            if (!item_edge[i])
                anchor_levels = with_level(anchor_levels, item_input[i], item_value[i]);
        for (int i = count; i < item_count; i++) begin
            item_edge[i - count] = item_edge[i];
            item_input[i - count] = item_input[i];
            item_value[i - count] = item_value[i];
            item_time[i - count] = item_time[i];
        end
        item_count -= count;
    endtask

    task automatic note_item(bit is_edge, int input_index, logic [1:0] value);
        int settled;
        realtime now;
        now = $realtime;
        if (is_edge) begin
            settled = 0;
            while (settled < item_count && now - item_time[settled] >= WINDOW)
                settled++;
            consolidate(settled);
        end else if (item_count > 0 && now - item_time[item_count - 1] >= WINDOW)
            consolidate(item_count);
        if (item_count == MAX_ITEMS) begin
            $display("ERROR: more than %0d unsettled changes at %.3f ns", MAX_ITEMS, now);
            $fatal(1);
        end
        item_edge[item_count] = is_edge;
        item_input[item_count] = input_index;
        item_value[item_count] = value;
        item_time[item_count] = now;
        item_count++;
        last_item_time = now;

        // PD puts every model and the device in one known code
        if (lost && !is_edge && input_index == IN_PD && value[0]) begin
            item_count = 0;
            anchor_levels = {g_in, tx_en, pd};
            anchor[0] = reset_model(tx_en);
            anchor_count = 1;
            lost = 0;
        end
        -> item_added;
    endtask

    always @(posedge clk) note_item(1, 0, 2'b00);
    always @(pd) note_item(0, IN_PD, {1'b0, pd});
    always @(tx_en) note_item(0, IN_TX, {1'b0, tx_en});
    always @(g_in) note_item(0, IN_GAIN, g_in);

    // CHECKS
    task automatic report_failure(string what);
        failures++;
        $display("FAIL %0d at %.3f ns, case \"%s\": %s", failures, $realtime, case_name, what);
    endtask

    task automatic compare_outputs;
        logic [8:0] seen;
        int kept;
        model_t model;
        consolidate(item_count);
        if (lost)
            return;
        seen = observed;
        checks++;
        kept = 0;
        for (int i = 0; i < anchor_count; i++)
            if (model_allows(anchor[i], seen)) begin
                anchor[kept] = anchor[i];
                kept++;
            end
        if (kept > 0) begin
            anchor_count = kept;
            return;
        end
        report_failure({"outputs ", show_outputs(seen)});
        for (int i = 0; i < anchor_count && i < 4; i++) begin
            model = anchor[i];
            $display("    the model allows %-8s %s", phase_name(model.phase),
                     show_outputs(model_outputs(model)));
        end
        lost = 1;
    endtask

    initial begin
        anchor_levels = 4'b0001;
        anchor[0] = reset_model(1'b0);
        anchor_count = 1;
        item_count = 0;
        last_item_time = 0.0;
        forever begin
            @(item_added);
            do begin
                while ($realtime < last_item_time + CHECK_DELAY)
                    #(last_item_time + CHECK_DELAY - $realtime);
                #0;
            end while ($realtime < last_item_time + CHECK_DELAY);
            compare_outputs();
        end
    end

    // The switch controls must reach their transmit setting within 1 ns of TX_EN,
    // whatever the state and whether the clock runs.
    int override_checks = 0;
    int override_checks_stopped = 0;
    always @(posedge tx_en) begin
        #1.0;
        if (tx_en === 1'b1) begin
            override_checks++;
            if (!clock_on)
                override_checks_stopped++;
            if ({sw_on, rtz, clamp, rst, ready} !== 5'b01110)
                report_failure({"no override 1 ns after TX_EN rose: ", show_outputs(observed)});
        end
    end

    // PROPERTIES
    // Rules of the plan checked on the outputs alone, apart from the reference model,
    // which shares the RTL's structure and cannot catch a rule that both break.
    localparam real SKEW = 0.5;           // gate delays between two outputs of one edge
    localparam int  PROPERTIES = 7;
    localparam int  MIN_PROPERTY_CHECKS = 50;

    localparam int SW_OFF = 0;
    localparam int CLOSING = 1;
    localparam int RETURN_TIME = 2;
    localparam int RELEASE_TIME = 3;
    localparam int RESET_AFTER_CLAMP = 4;
    localparam int GAIN_IN_RESET = 5;
    localparam int GATE_ENABLES = 6;

    string property_names [0:PROPERTIES-1] = '{
        "sw_on low within 1 ns of TX_EN rising",
        "pair closes only with rtz, clamp and rst high",
        "rtz opens at least RETURN's count after the pair closes",
        "clamp opens at least RELEASE's count after rtz",
        "rst opens at least one cycle after the clamp",
        "g changes only with rst high",
        "clock-gate enables rise only just after a clock edge"
    };
    int property_checks [0:PROPERTIES-1] = '{0, 0, 0, 0, 0, 0, 0};
    int property_failures [0:PROPERTIES-1] = '{0, 0, 0, 0, 0, 0, 0};
    bit deposit_pending = 0;    // RTL deposits break every rule until PD clears them

    task automatic judge(int index, bit held, string what);
        if (deposit_pending)
            return;
        property_checks[index]++;
        if (!held) begin
            property_failures[index]++;
            report_failure({property_names[index], ": ", what});
        end
    endtask

    // The functional cell models give two flip-flops reset by one net the same delay,
    // so PD with a request pending turns rtz and clamp 1-0-1 within one time step. The
    // properties read the outputs through a 1 ps inertial delay, which drops such a
    // zero-width glitch and keeps any pulse of a gate delay or longer.
    wire #0.001 sw_on_seen = sw_on;
    wire #0.001 rtz_seen = rtz;
    wire #0.001 clamp_seen = clamp;
    wire #0.001 rst_seen = rst;
    wire [1:0] #0.001 g_seen = g;

    realtime sw_on_fell = -1.0;
    realtime closed_at = -1.0;
    realtime rtz_fell = -1.0;
    realtime clamp_fell = -1.0;
    realtime rst_rose = -1.0;
    realtime clock_rose = -1.0;
    bit closing_open = 0;       // the pair closed and rtz has not opened since
    real shortest_return = 1.0e9;   // cycles
    real last_return = 0.0;         // cycles
    logic sw_on_last = 1'bx;
    logic rtz_last = 1'bx;
    logic clamp_last = 1'bx;
    logic rst_last = 1'bx;

    always @(posedge clk) clock_rose = $realtime;

    // sw_on low within 1 ns of TX_EN rising
    task automatic check_sw_off;
        realtime rose;
        rose = $realtime;
        #1.0;
        judge(SW_OFF, sw_on_seen === 1'b0 || sw_on_fell >= rose,
              $sformatf("TX_EN rose at %.3f ns", rose));
    endtask

    always @(posedge tx_en) fork check_sw_off(); join_none

    // The second look, after the output gates have settled, catches an output that
    // falls in the same step as sw_on rises.
    task automatic check_closing;
        bit held;
        #0.001;
        held = {rtz_seen, clamp_seen, rst_seen} === 3'b111;
        #(SKEW);
        held &= {rtz_seen, clamp_seen, rst_seen} === 3'b111;
        judge(CLOSING, held, {"pair closed with ", show_outputs(observed)});
    endtask

    always @(sw_on_seen) begin
        if (sw_on_seen === 1'b0)
            sw_on_fell = $realtime;
        if (sw_on_last === 1'b0 && sw_on_seen === 1'b1) begin
            closed_at = $realtime;
            closing_open = 1;
            fork check_closing(); join_none
        end
        sw_on_last = sw_on_seen;
    end

    always @(rtz_seen) begin
        if (rtz_last === 1'b1 && rtz_seen === 1'b0) begin
            rtz_fell = $realtime;
            if (closing_open && !deposit_pending) begin
                last_return = ($realtime - closed_at) / PERIOD;
                if (last_return < shortest_return)
                    shortest_return = last_return;
            end
            if (closing_open)
                judge(RETURN_TIME, $realtime - closed_at >= RETURN_CYCLES * PERIOD - SKEW,
                      $sformatf("rtz opened %.2f cycles after the pair closed",
                                ($realtime - closed_at) / PERIOD));
            closing_open = 0;
        end
        rtz_last = rtz_seen;
    end

    always @(clamp_seen) begin
        if (clamp_last === 1'b1 && clamp_seen === 1'b0) begin
            clamp_fell = $realtime;
            judge(RELEASE_TIME, rtz_seen === 1'b0 && rtz_fell >= 0.0
                                && $realtime - rtz_fell >= RELEASE_CYCLES * PERIOD - SKEW,
                  $sformatf("clamp opened %.2f cycles after rtz, rtz=%b",
                            ($realtime - rtz_fell) / PERIOD, rtz_seen));
        end
        clamp_last = clamp_seen;
    end

    always @(rst_seen) begin
        if (rst_seen === 1'b1 && rst_last !== 1'b1)
            rst_rose = $realtime;
        if (rst_last === 1'b1 && rst_seen === 1'b0)
            judge(RESET_AFTER_CLAMP, clamp_seen === 1'b0 && clamp_fell >= 0.0
                                     && $realtime - clamp_fell >= PERIOD - SKEW,
                  $sformatf("rst opened %.2f cycles after the clamp, clamp=%b",
                            ($realtime - clamp_fell) / PERIOD, clamp_seen));
        rst_last = rst_seen;
    end

    // PD may clear the code as it raises the reset, because it powers the amplifier down.
    task automatic check_gain_change(logic [1:0] previous);
        bit held;
        realtime changed;
        changed = $realtime;
        held = rst_seen === 1'b1 && rst_rose <= changed - SKEW;
        #(SKEW);
        held &= rst_seen === 1'b1;
        judge(GAIN_IN_RESET, held, $sformatf("g went from %b to %b at %.3f ns, rst=%b",
                                             previous, g_seen, changed, rst_seen));
    endtask

    logic [1:0] g_last = 2'bxx;
    always @(g_seen) begin
        if (!$isunknown(g_last) && !$isunknown(g_seen) && pd !== 1'b1)
            fork check_gain_change(g_last); join_none
        g_last = g_seen;
    end

    // Both enables come from flip-flops on the free-running clock, so each may rise
    // only a few gate delays after one of its rising edges.
    task automatic check_enable(string gate);
        judge(GATE_ENABLES, clock_rose >= 0.0 && $realtime - clock_rose <= 2.0,
              $sformatf("%s enable rose %.3f ns after the last clock edge", gate,
                        $realtime - clock_rose));
    endtask

    always @(posedge dut.awake_gate.GATE) check_enable("awake_gate");
    always @(posedge dut.clock_gate.GATE) check_enable("clock_gate");

    // STIMULUS HELPERS
    integer seed;

    function real random_unit;
        random_unit = ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function int random_below(int limit);
        random_below = ($random(seed) & 32'h7fff_ffff) % limit;
    endfunction

    task automatic begin_case(string name);
        case_name = name;
        $display("case: %s at %.3f ns", name, $realtime);
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // offset ns from the next rising edge (negative: before it); the clock must run
    task automatic after_edge(real offset);
        realtime edge_time;
        edge_time = clk ? next_toggle + PERIOD / 2 : next_toggle;
        if (edge_time + offset <= $realtime)
            edge_time += PERIOD;
        #(edge_time + offset - $realtime);
    endtask

    task automatic current_models;
        evaluate(item_count);
    endtask

    function automatic bit all_in(phase_t phase, int dwell);
        model_t model;
        if (lost || result_count == 0)
            return 0;
        for (int i = 0; i < result_count; i++) begin
            model = result[i];
            if (model.phase != phase || (dwell >= 0 && model.dwell != dwell))
                return 0;
        end
        return 1;
    endfunction

    // back 3 ns after the first rising edge that leaves every model in the phase with
    // this dwell, or with any dwell for -1
    task automatic wait_phase(phase_t phase, int dwell);
        int edges;
        edges = 0;
        current_models();
        if (all_in(phase, dwell))
            return;
        while (edges < EDGE_LIMIT) begin
            @(posedge clk);
            #3.0;
            edges++;
            current_models();
            if (all_in(phase, dwell))
                return;
        end
        if (!lost) begin
            report_failure($sformatf("never reached %s (dwell %0d) within %0d edges",
                                     phase_name(phase), dwell, EDGE_LIMIT));
            lost = 1;
        end else
            $display("    (no %s after the failure above)", phase_name(phase));
    endtask

    task automatic start_clock;
        clock_on = 1'b1;
    endtask

    // stops the clock 1 ns after its next edge to the given level
    task automatic stop_clock(logic level);
        if (!clock_on)
            return;
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        #1.0;
        clock_on = 1'b0;
    endtask

    task automatic power_cycle;
        pd = 1'b1;
        cycles(3);
        #3.3;
        pd = 1'b0;
    endtask

    task automatic listen(int extra);
        wait_phase(LISTEN, -1);
        cycles(extra);
        #4.0;
    endtask

    task automatic tx_pulse(real width);
        tx_en = 1'b1;
        #(width);
        tx_en = 1'b0;
    endtask

    // into a timed state from LISTEN: a wake-up for BIAS, SETTLE and UNCLAMP, a
    // transmit for RETURN and RELEASE
    task automatic go_to(phase_t phase, int dwell);
        case (phase)
            OFF: begin
                pd = 1'b1;
                cycles(2);
                #2.7;
            end
            BIAS, SETTLE, UNCLAMP: begin
                power_cycle();
                wait_phase(phase, dwell);
            end
            LISTEN: listen(2);
            TRANSMIT: begin
                tx_en = 1'b1;
                wait_phase(TRANSMIT, -1);
                cycles(2);
                #4.0;
            end
            RETURN, RELEASE: begin
                after_edge(6.0);
                tx_pulse(3 * PERIOD);
                wait_phase(phase, dwell);
            end
            default: ;
        endcase
    endtask

    // DIRECTED CASES
    phase_t every_phase [0:7] = '{OFF, BIAS, SETTLE, UNCLAMP, LISTEN, TRANSMIT, RETURN, RELEASE};

    task automatic tx_in_every_state;
        phase_t phase;
        for (int i = 0; i < 8; i++) begin
            phase = every_phase[i];
            begin_case({"TX_EN in ", phase_name(phase)});
            if (phase == TRANSMIT) begin
                // TX_EN falls and rises again before TRANSMIT ends
                go_to(TRANSMIT, -1);
                tx_en = 1'b0;
                after_edge(4.0);
                tx_pulse(6 * PERIOD);
            end else begin
                go_to(phase, phase == UNCLAMP ? 0 : 5);
                #1.3;
                tx_pulse(6 * PERIOD);
            end
            if (phase == OFF) begin
                cycles(4);
                pd = 1'b0;
            end
            listen(3);
        end

        begin_case("TX_EN during the PD release");
        pd = 1'b1;
        cycles(2);
        after_edge(3.0);
        pd = 1'b0;
        after_edge(7.0);
        tx_pulse(5 * PERIOD);
        listen(3);

        begin_case("TX_EN held across the PD release");
        pd = 1'b1;
        cycles(2);
        #5.0;
        tx_en = 1'b1;
        cycles(2);
        #2.0;
        pd = 1'b0;
        cycles(8);
        #9.0;
        tx_en = 1'b0;
        listen(3);
    endtask

    task automatic gain_in_every_state;
        phase_t phase;
        logic [1:0] code;
        for (int i = 0; i < 8; i++) begin
            phase = every_phase[i];
            begin_case({"G changed in ", phase_name(phase)});
            go_to(phase, phase == UNCLAMP ? 0 : 4);
            code = g_in + 2'd1 + 2'(random_below(3));
            #2.2;
            g_in = code;
            if (phase == TRANSMIT)
                tx_en = 1'b0;
            if (phase == OFF) begin
                cycles(3);
                pd = 1'b0;
            end
            listen(4);
            // the code written while listening reaches g at the next transmit
            after_edge(5.0);
            tx_pulse(4 * PERIOD);
            listen(2);
        end

        begin_case("G changed at the last RETURN edge");
        for (int i = 0; i < 4; i++) begin
            after_edge(5.0);
            tx_pulse(2 * PERIOD);
            wait_phase(RETURN, RETURN_CYCLES - 1);
            code = g_in ^ 2'b11;
            // -0.1, -0.03, +0.03 and +0.1 ns around the edge that ends RETURN
            after_edge(-0.1 + i * 0.0667);
            g_in = code;
            listen(2);
        end

        begin_case("G changed at the edge that opens the reset");
        after_edge(5.0);
        tx_pulse(2 * PERIOD);
        wait_phase(UNCLAMP, 0);
        code = g_in ^ 2'b01;
        after_edge(-0.05);
        g_in = code;
        listen(2);
    endtask

    task automatic arbitrary_start;
        begin_case("arbitrary start code, PD high, clock stopped");
`ifdef RTL_INTERNALS
        // Deposits need an awake register with the clock stopped, because an RTL
        // register in a held reset keeps whatever is deposited into it. Icarus takes
        // only the state names into the enumerated state register.
        for (int i = 0; i < 16; i++) begin
            listen(2);
            stop_clock(i % 2);
            lost = 1;
            deposit_pending = 1;
            case (random_below(8))
                0: dut.state = dut.OFF;
                1: dut.state = dut.BIAS;
                2: dut.state = dut.SETTLE;
                3: dut.state = dut.UNCLAMP;
                4: dut.state = dut.LISTEN;
                5: dut.state = dut.TRANSMIT;
                6: dut.state = dut.RETURN;
                default: dut.state = dut.RELEASE;
            endcase
            dut.count = $random(seed);
            dut.g = $random(seed);
            dut.request_sync = $random(seed);
            dut.tx_en_sync = $random(seed);
            #3.0;
            tx_en = i[2];
            #3.0;
            pd = 1'b1;
            deposit_pending = 0;
            #1.0;
            if (observed !== {1'b0, 1'b0, ~tx_en, 4'b1110, 2'b00})
                report_failure({"not OFF 1 ns after PD: ", show_outputs(observed)});
            #10.0;
            tx_en = 1'b0;
            #10.0;
            start_clock();
            cycles(2);
            #1.5;
            pd = 1'b0;
        end
`else
        $display("    no deposit into the gate netlist; its start is unknown at time zero");
`endif
        listen(2);
    endtask

    task automatic pd_in_transmit;
        phase_t phase;
        real offsets [0:10] = '{-25.0, -12.5, -3.0, -0.1, -0.03, 0.0, 0.03, 0.1, 3.0, 12.5, 25.0};

        for (int i = 5; i < 8; i++) begin
            phase = every_phase[i];
            begin_case({"PD raised in ", phase_name(phase)});
            go_to(phase, 6);
            #4.4;
            pd = 1'b1;
            if (phase == TRANSMIT) begin
                cycles(3);
                #1.1;
                tx_en = 1'b0;
            end
            cycles(3);
            #2.1;
            pd = 1'b0;
            listen(2);
        end

        for (int i = 0; i < 11; i++) begin
            begin_case($sformatf("PD raised %.2f ns from TX_EN falling", offsets[i]));
            after_edge(5.0);
            tx_en = 1'b1;
            cycles(5);
            #(3.0 + i * 2.1);
            if (offsets[i] < 0.0) begin
                #(25.0 + offsets[i]);
                pd = 1'b1;
                #(-offsets[i]);
                tx_en = 1'b0;
            end else begin
                #25.0;
                tx_en = 1'b0;
                #(offsets[i]);
                pd = 1'b1;
            end
            cycles(3);
            #1.7;
            pd = 1'b0;
            listen(2);
        end
    endtask

    // PD and TX_EN around the end of a burst, where a wake-up follows the closing
    task automatic pd_after_transmit;
        int dwells [0:2] = '{0, 11, RETURN_CYCLES - 1};
        real pd_phases [0:1] = '{3.0, 20.0};

        for (int i = 0; i < 3; i++) begin
            begin_case($sformatf("5 ns PD pulse in RETURN, dwell %0d", dwells[i]));
            go_to(RETURN, dwells[i]);
            #4.4;
            pd = 1'b1;
            #5.0;
            pd = 1'b0;
            listen(2);
            $display("    rtz opened %.2f cycles after the pair closed", last_return);
        end

        for (int i = 0; i < 4; i++) begin
            begin_case($sformatf("5 ns PD pulse 10 ns after TX_EN falls, phase %.1f ns",
                                 3.0 + i * 6.1));
            after_edge(5.0);
            tx_en = 1'b1;
            cycles(5);
            #(3.0 + i * 6.1);
            tx_en = 1'b0;
            #10.0;
            pd = 1'b1;
            #5.0;
            pd = 1'b0;
            listen(2);
            $display("    rtz opened %.2f cycles after the pair closed", last_return);
        end

        for (int i = 0; i < 2; i++)
            for (int k = 1; k <= 4; k++) begin
                begin_case($sformatf("burst in power-down, PD released %.1f cycles before TX_EN falls, %.1f ns after an edge",
                                     k * 0.5, pd_phases[i]));
                pd = 1'b1;
                cycles(2);
                #3.0;
                tx_en = 1'b1;
                cycles(6);
                #(pd_phases[i]);
                pd = 1'b0;
                #(k * PERIOD / 2);
                tx_en = 1'b0;
                listen(2);
                $display("    rtz opened %.2f cycles after the pair closed", last_return);
            end
    endtask

    task automatic short_pulses;
        phase_t phase;
        real widths [0:3] = '{0.3, 2.0, 10.0, 20.0};
        for (int i = 0; i < 8; i++)
            for (int w = 0; w < 4; w++)
                for (int straddle = 0; straddle < 2; straddle++) begin
                    phase = every_phase[i];
                    if (straddle)
                        begin_case($sformatf("%.1f ns TX_EN pulse across an edge in %s",
                                             widths[w], phase_name(phase)));
                    else
                        begin_case($sformatf("%.1f ns TX_EN pulse in %s", widths[w],
                                             phase_name(phase)));
                    if (phase == TRANSMIT) begin
                        go_to(TRANSMIT, -1);
                        tx_en = 1'b0;
                        #(PERIOD);
                    end else
                        go_to(phase, phase == UNCLAMP ? 0 : 3);
                    if (straddle)
                        after_edge(-widths[w] / 2);
                    else
                        #(1.7);
                    tx_pulse(widths[w]);
                    if (phase == OFF) begin
                        cycles(2);
                        pd = 1'b0;
                    end
                    listen(2);
                end

        begin_case("short TX_EN pulses with the clock stopped");
        for (int i = 0; i < 4; i++) begin
            stop_clock(i % 2);
            #30.0;
            tx_pulse(widths[i]);
            #200.0;
            start_clock();
            listen(2);
        end

        begin_case("short TX_EN pulse in power-down, clock stopped");
        pd = 1'b1;
        cycles(2);
        stop_clock(1'b0);
        #40.0;
        tx_pulse(2.0);
        #40.0;
        tx_pulse(15.0);
        #40.0;
        start_clock();
        cycles(4);
        pd = 1'b0;
        listen(2);
    endtask

    task automatic clock_stops;
        phase_t phase;
        for (int i = 0; i < 8; i++) begin
            phase = every_phase[i];
            begin_case({"clock stopped and restarted in ", phase_name(phase)});
            if (phase == TRANSMIT)
                go_to(TRANSMIT, -1);
            else
                go_to(phase, phase == UNCLAMP ? 0 : 5);
            stop_clock(i % 2);
            #(300.0 + 7.3 * i);
            if (phase == TRANSMIT)
                tx_en = 1'b0;
            #(50.0);
            start_clock();
            if (phase == OFF) begin
                cycles(2);
                pd = 1'b0;
            end
            listen(2);
        end

        begin_case("TX_EN and PD with the clock stopped");
        stop_clock(1'b0);
        #50.0;
        tx_en = 1'b1;
        #100.0;
        pd = 1'b1;
        #100.0;
        tx_en = 1'b0;
        #100.0;
        pd = 1'b0;
        #100.0;
        tx_en = 1'b1;
        #100.0;
        start_clock();
        cycles(10);
        #1.2;
        tx_en = 1'b0;
        listen(2);
    endtask

    // RANDOM PD, TX_EN AND G
    // Half of the changes land within 0.1 ns of a clock edge.
    int tx_rises_in [0:7];
    int near_edge_changes;
    int stopped_actions;

    task automatic random_wait;
        real pick, delay, target;
        pick = random_unit();
        if (pick < 0.3)
            delay = 0.1 + 3.0 * random_unit();
        else if (pick < 0.7)
            delay = 2.0 * PERIOD * random_unit();
        else
            delay = (2.0 + 58.0 * random_unit()) * PERIOD;
        #(delay);
        if (clock_on && random_unit() < 0.5) begin
            target = next_toggle + 0.2 * random_unit() - 0.1;
            if (target <= $realtime)
                target += PERIOD / 2;
            #(target - $realtime);
            near_edge_changes++;
        end
    endtask

    task automatic random_run(int seed_value, int actions);
        real pick;
        model_t model;
        seed = seed_value;
        begin_case($sformatf("random, seed %0d", seed_value));
        for (int i = 0; i < actions; i++) begin
            random_wait();
            if (!clock_on) begin
                stopped_actions--;
                if (stopped_actions <= 0)
                    clock_on = 1'b1;
            end
            pick = random_unit();
            if (pd && random_unit() < 0.4)
                pd = 1'b0;
            else if (pick < 0.45) begin
                if (!tx_en) begin
                    current_models();
                    if (result_count > 0) begin
                        model = result[0];
                        tx_rises_in[model.phase]++;
                    end
                end
                tx_en = ~tx_en;
            end else if (pick < 0.55)
                pd = 1'b1;
            else if (pick < 0.80)
                g_in = random_below(4);
            else if (pick < 0.84 && clock_on) begin
                clock_on = 1'b0;
                stopped_actions = 1 + random_below(3);
            end
        end
        clock_on = 1'b1;
        tx_en = 1'b0;
        pd = 1'b0;
        cycles(2);
        listen(2);
    endtask

    // MAIN
    initial begin
        int random_actions;
        realtime released;
        seed = 1;
        if (!$value$plusargs("actions=%d", random_actions))
            random_actions = 3000;

        // every flip-flop starts unknown; PD alone must give OFF
        begin_case("unknown start, PD high, clock stopped");
        pd = 1'b1;
        #1.0;
        if (observed !== {7'b0011110, 2'b00})
            report_failure({"not OFF 1 ns after time zero: ", show_outputs(observed)});
        tx_en = 1'b1;
        #20.0;
        tx_en = 1'b0;
        #20.0;
        start_clock();
        cycles(3);
        #6.0;

        begin_case("wake-up");
        pd = 1'b0;
        released = $realtime;
        @(negedge rst);
        $display("wake-up: the reset opens %.1f ns (%.2f cycles) after PD release",
                 $realtime - released, ($realtime - released) / PERIOD);
        listen(4);

        arbitrary_start();
        tx_in_every_state();
        gain_in_every_state();
        pd_in_transmit();
        pd_after_transmit();
        short_pulses();
        clock_stops();
        random_run(1, random_actions);
        random_run(2, random_actions);

        $display("random changes within 0.1 ns of a clock edge: %0d", near_edge_changes);
        $display("random TX_EN rises by state: OFF %0d, BIAS %0d, SETTLE %0d, UNCLAMP %0d, LISTEN %0d, TRANSMIT %0d, RETURN %0d, RELEASE %0d",
                 tx_rises_in[0], tx_rises_in[1], tx_rises_in[2], tx_rises_in[3],
                 tx_rises_in[4], tx_rises_in[5], tx_rises_in[6], tx_rises_in[7]);
        $display("output comparisons: %0d, override checks: %0d (%0d with the clock stopped)",
                 checks, override_checks, override_checks_stopped);
        if (checks < 1000) begin
            report_failure($sformatf("only %0d output comparisons ran", checks));
        end
        $display("shortest rtz after a closing: %.2f cycles", shortest_return);
        for (int i = 0; i < PROPERTIES; i++) begin
            $display("property \"%s\": %0d checks, %0d failures", property_names[i],
                     property_checks[i], property_failures[i]);
            if (property_checks[i] < MIN_PROPERTY_CHECKS)
                report_failure($sformatf("property \"%s\" checked only %0d times",
                                         property_names[i], property_checks[i]));
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
