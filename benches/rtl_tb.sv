// Self-checking bench of megring_dsp driven by the real-number model.
`timescale 1ns/1ps

module rtl_tb;

    localparam real CLOCK_HZ    = 50e6;
    localparam real HALF_PERIOD = 10.0;          // ns
    localparam int  STATES      = 30;
    localparam int  WORD_CLOCKS = 32;
    localparam int  VALID_WORDS = 4;             // valid from the fourth whole word of known steps
    localparam int  OVER_LIMIT  = 14336;
    localparam int  FULL_WORD   = 32767;
    localparam int  FULL_SCALE  = 17203;         // words for a span of 16.8 states a clock
    localparam real WORD_LIMIT  = 0.5;           // % of full scale
    localparam int  MAX_EDGES   = 8192;
    localparam real VREF        = 0.7;
    localparam real VDD         = 1.2;

    logic               clk = 1'b0;
    logic               rst_n;                   // unknown until the first case drives it low
    real                vin = VREF, vref = VREF;
    logic [14:0]        model_qp, model_qn;
    logic [1:0]         model_ap, model_bp, model_an, model_bn;
    logic [14:0]        bubble_p = '0, bubble_n = '0;
    logic [3:0]         flip_p = '0, flip_n = '0;    // counter bits {b1, b0, a1, a0}
    bit                 samples_unknown = 1'b1;
    logic [14:0]        qp, qn;
    logic [1:0]         ap, bp, an, bn;
    logic signed [7:0]  step;
    logic signed [15:0] data;
    logic               valid, over;

    megring_model model (
        .vin   (vin),
        .vref  (vref),
        .clk   (clk),
        .rst_n (rst_n),
        .qp    (model_qp),
        .qn    (model_qn),
        .ap    (model_ap),
        .bp    (model_bp),
        .an    (model_an),
        .bn    (model_bn)
    );

    // SAMPLER FAULTS
    // The bench stands in for the samplers' unknown bits under reset and for
    // a metastable sampler, which the model has neither of.
    assign qp       = samples_unknown ? 'x : model_qp ^ bubble_p;
    assign qn       = samples_unknown ? 'x : model_qn ^ bubble_n;
    assign {bp, ap} = samples_unknown ? 'x : {model_bp, model_ap} ^ flip_p;
    assign {bn, an} = samples_unknown ? 'x : {model_bn, model_an} ^ flip_n;

    megring_dsp dut (
        .clk   (clk),
        .rst_n (rst_n),
        .qp    (qp),
        .qn    (qn),
        .ap    (ap),
        .bp    (bp),
        .an    (an),
        .bn    (bn),
        .step  (step),
        .data  (data),
        .valid (valid),
        .over  (over)
    );

    always #(HALF_PERIOD) clk = ~clk;

    logic [14:0] probe_taps;
    logic [4:0]  probe_state;

    megring_decode probe (.taps(probe_taps), .state(probe_state));

    integer seed = 20261;

    function automatic int uniform(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // DECODING RULE
    // The state as the dsp reads it from a tap word, and the states where
    // both counters are settled, which a ring needs once before its steps count.
    function automatic int state_read(input logic [14:0] taps);
        logic [14:0] level;
        int          ones;
        level = taps ^ 15'h2aaa;
        ones = $countones(level);
        return level[0] ? ones : (STATES - ones) % STATES;
    endfunction

    function automatic bit both_safe(input int state);
        return (state >= 3 && state <= 13) || (state >= 18 && state <= 28);
    endfunction

    function automatic bit reads_a(input int state);
        return state >= 8 && state <= 22;
    endfunction

    function automatic int count_of(input logic [1:0] johnson);
        case (johnson)
            2'b00:   return 0;
            2'b01:   return 1;
            2'b11:   return 2;
            default: return 3;
        endcase
    endfunction

    // REFERENCE
    // Step and sinc2 of the steps from the model's sampled phases, indexed by
    // the clock edge after which the dsp shows them. Edge 0 is the first
    // rising edge with rst_n high, and its capture is the first that counts.
    // A ring's advance between two captures is known once the ring has shown
    // a both-safe state by the earlier capture, or where both captures read
    // the same counter and the offset was not first learned in between. A
    // step reads 0 unless both rings' advances are known.
    longint step_ref [0:MAX_EDGES];
    longint integral1 [0:MAX_EDGES];
    longint integral2 [0:MAX_EDGES];
    bit     bubbled [0:MAX_EDGES];
    bit     step_known [0:MAX_EDGES];            // the step shown after this edge was known
    bit     learned_p, learned_n;                // a both-safe state seen by the last capture
    bit     read_a_p, read_a_n;                  // the last capture read counter A
    int     known_words;                         // whole words of known steps in a row
    longint difference, last_difference;
    int     edge_number;

    function automatic bit advance_known(input bit learned_before, input bit last_read_a, input int state);
        return learned_before || (last_read_a && reads_a(state))
            || (!last_read_a && !reads_a(state) && !both_safe(state));
    endfunction

    function automatic bit whole_word_known(input int word_edge);
        for (int index = word_edge - WORD_CLOCKS + 1; index <= word_edge; index++)
            if (index < 0 || !step_known[index])
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic longint integral2_at(input int index);
        return (index < 0) ? 0 : integral2[index];
    endfunction

    // TALLIES
    string  case_name;
    int     failures, checked, checked_fifteens, unknown_outputs;
    int     case_steps, case_wrong_steps, case_words, case_wrong_words;
    int     case_over_words, case_saturated_words, case_valid_edge, case_first_valid_word;
    int     wrong_steps;
    longint case_step_sum;

    task automatic miss(input string what, input longint expected, input longint seen);
        if (failures < 20)
            $display("MISS %s %s at edge %0d: expected %0d, read %0d",
                     case_name, what, edge_number, expected, seen);
        failures++;
    endtask

    task automatic count_unknown();
        logic [25:0] outputs;
        outputs = {step, data, valid, over};
        for (int bit_index = 0; bit_index < 26; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown_outputs++;
    endtask

    // $countones counts only ones, so an unknown tap word decodes to a known
    // state and does not reach the outputs as X. The retimed samples are
    // checked directly. They are copied into one vector first, because
    // $isunknown in Icarus 13 returns one for any concatenation wider than 32 bits.
    int unknown_samples;

    task automatic count_unknown_samples();
        logic [37:0] samples;
        samples = {dut.qp_retimed, dut.qn_retimed, dut.ap_retimed, dut.bp_retimed, dut.an_retimed, dut.bn_retimed};
        if ($isunknown(samples)) begin
            if (unknown_samples == 0)
                $display("MISS %s retimed samples unknown at %0t", case_name, $realtime);
            unknown_samples++;
            failures++;
        end
    endtask

    // PARTS
    // A part is its mean idle frequency, differential gain and input offset,
    // with half the gain on each ring. Noise is off unless asked for, and the
    // cubic holds at every vd unless a case sets the rail table.
    task automatic set_part(input real idle_hz, input real gain_hz_v, input real offset_v);
        model.idle_p_hz      = idle_hz + 0.5 * gain_hz_v * offset_v;
        model.idle_n_hz      = idle_hz - 0.5 * gain_hz_v * offset_v;
        model.gain_p_hz_v    = 0.5 * gain_hz_v;
        model.gain_n_hz_v    = -0.5 * gain_hz_v;
        model.curve2_p_hz_v2 = 0.0;
        model.curve3_p_hz_v3 = 0.0;
        model.curve2_n_hz_v2 = 0.0;
        model.curve3_n_hz_v3 = 0.0;
        model.kappa2_p_s     = 0.0;
        model.kappa2_n_s     = 0.0;
        model.white_v2_hz    = 0.0;
        model.flicker_v2     = 0.0;
        model.rail_vd_v.delete();
        model.rail_p_hz.delete();
        model.rail_n_hz.delete();
        model.cubic_low_v    = -0.1;
        model.cubic_high_v   = 0.1;
    endtask

    // RAIL TABLE
    // A stand-in for the front end's DC sweep: 67.5 MHz/V a ring up to
    // +-0.1 V, then bending over to full steering at +-0.45 V, flat out to
    // the rails. The table puts ring P at 60.3 MHz at vin = 0 V and at
    // 140.1 MHz at vdd, ring N the other way round, and the model shifts it
    // to meet each part's cubic.
    localparam real RAIL_CENTRE_HZ = 100.2e6;
    localparam real RAIL_SWING_HZ  = 39.9e6;
    localparam real RAIL_GAIN_HZ_V = 67.5e6;
    localparam real RAIL_KNEE_V    = 0.1;
    localparam real RAIL_FULL_V    = 0.45;

    function automatic real rail_swing_hz(input real vd);
        real size_v, inner_hz, bend, slope, swing_hz;
        size_v = (vd < 0.0) ? -vd : vd;
        inner_hz = RAIL_GAIN_HZ_V * RAIL_KNEE_V;
        if (size_v <= RAIL_KNEE_V)
            return RAIL_GAIN_HZ_V * vd;
        if (size_v >= RAIL_FULL_V)
            return (vd < 0.0) ? -RAIL_SWING_HZ : RAIL_SWING_HZ;

        // cubic from the knee's slope to a flat top
        bend = (size_v - RAIL_KNEE_V) / (RAIL_FULL_V - RAIL_KNEE_V);
        slope = RAIL_GAIN_HZ_V * (RAIL_FULL_V - RAIL_KNEE_V) / (RAIL_SWING_HZ - inner_hz);
        swing_hz = inner_hz + (RAIL_SWING_HZ - inner_hz)
                 * (slope * bend + (3.0 - 2.0 * slope) * bend * bend + (slope - 2.0) * bend * bend * bend);
        return (vd < 0.0) ? -swing_hz : swing_hz;
    endfunction

    task automatic set_rail_table();
        real vd;
        for (int point = 0; point <= 48; point++) begin
            vd = -VREF + 0.025 * point;
            model.rail_vd_v.push_back(vd);
            model.rail_p_hz.push_back(RAIL_CENTRE_HZ + rail_swing_hz(vd));
            model.rail_n_hz.push_back(RAIL_CENTRE_HZ - rail_swing_hz(vd));
        end
        model.check_rail_table("rtl_tb");
    endtask

    task automatic set_vd(input real vd);
        vin = VREF + vd;
    endtask

    real release_lead_ns;                        // rst_n rises this long before a rising edge, else on a falling one

    // RESET
    // rst_n falls just after a rising edge and the samplers' bits go unknown.
    // The part is set while rst_n is low, and rst_n rises on a falling edge.
    task automatic reset_begin(input string name);
        @(posedge clk);
        #1;
        rst_n = 1'b0;
        samples_unknown = 1'b1;
        bubble_p = '0;
        bubble_n = '0;
        flip_p = '0;
        flip_n = '0;
        model.park_phase = 15.5;
        model.drop_first_b = 1'b0;
        release_lead_ns = 0.0;
        case_name = name;
        #1;
        count_unknown();
        count_unknown_samples();
    endtask

    task automatic reset_end(input real vd);
        set_vd(vd);
        repeat (3) begin
            @(posedge clk);
            #5;
            count_unknown();
            count_unknown_samples();
        end
        @(negedge clk);
        if (release_lead_ns > 0.0)
            #(HALF_PERIOD - release_lead_ns);
        rst_n <= 1'b1;

        edge_number = 0;
        difference = 0;
        last_difference = 0;
        for (int index = 0; index <= MAX_EDGES; index++) begin
            step_ref[index] = 0;
            bubbled[index] = 1'b0;
            step_known[index] = 1'b0;
        end
        learned_p = 1'b0;
        learned_n = 1'b0;
        read_a_p = 1'b0;
        read_a_n = 1'b0;
        known_words = 0;
        integral1[0] = 0;
        integral2[0] = 0;
        case_steps = 0;
        case_wrong_steps = 0;
        case_words = 0;
        case_wrong_words = 0;
        case_over_words = 0;
        case_saturated_words = 0;
        case_valid_edge = -1;
        case_first_valid_word = 0;
        case_step_sum = 0;
    endtask

    task automatic start_case(input string name, input real idle_hz, input real gain_hz_v,
                              input real offset_v, input real vd);
        reset_begin(name);
        set_part(idle_hz, gain_hz_v, offset_v);
        reset_end(vd);
    endtask

    // TAP BUBBLES
    // One tap of one ring is flipped on every other clock, the rings taking
    // turns, so no step carries two bubbles. Tap 0 is flipped only at states
    // 0, 1, 15 and 16, its own transitions, because elsewhere its sampler
    // cannot be metastable.
    localparam int BUBBLE_COMBINATIONS = 2 * (STATES * 14 + 4);

    bit bubbling;
    bit bubble_covered [0:1][0:STATES-1][0:14];
    int bubble_next_tap [0:1][0:STATES-1];
    int bubble_clocks, bubble_moved_steps, bubble_cover;

    function automatic bit tap_may_flip(input int state, input int tap);
        return tap != 0 || state == 0 || state == 1 || state == 15 || state == 16;
    endfunction

    task automatic place_bubble();
        int ring, state, tap;
        ring = (edge_number / 2) % 2;
        state = model.state_of(ring ? model.sampled_phase_n : model.sampled_phase_p);

        // first tap not yet flipped at this state, else the next in turn
        tap = bubble_next_tap[ring][state];
        for (int tries = 0; tries < 15; tries++) begin
            if (tap_may_flip(state, tap) && !bubble_covered[ring][state][tap])
                break;
            tap = (tap + 1) % 15;
        end
        while (!tap_may_flip(state, tap))
            tap = (tap + 1) % 15;
        bubble_next_tap[ring][state] = (tap + 1) % 15;

        if (!bubble_covered[ring][state][tap])
            bubble_cover++;
        bubble_covered[ring][state][tap] = 1'b1;
        if (ring)
            bubble_n = 15'd1 << tap;
        else
            bubble_p = 15'd1 << tap;
        bubbled[edge_number] = 1'b1;
        bubble_clocks++;
    endtask

    // COUNTER FLIPS
    // A counter's bits move one state after its tap 0 edge, so its sampler
    // can be metastable only with the ring in the state before or after that
    // move: 1 or 2 for A, 16 or 17 for B. One bit is flipped there on the
    // clocks between tap bubbles, and no step may move.
    localparam int FLIP_COMBINATIONS = 2 * 2 * 4 * 2 * 2;    // ring, counter, count, bit, state

    bit flip_covered [0:1][0:1][0:3][0:1][0:1];
    int flip_clocks, flip_cover;

    task automatic place_flip(input int ring);
        real  phase;
        int   state, counter, after, count, flip_bit;
        logic [1:0] bits;
        phase = ring ? model.sampled_phase_n : model.sampled_phase_p;
        state = model.state_of(phase);
        if (state == 1 || state == 2) begin
            counter = 0;
            after = state - 1;
            bits = model.counter_a_of(phase);
        end else if (state == 16 || state == 17) begin
            counter = 1;
            after = state - 16;
            bits = model.counter_b_of(phase);
        end else begin
            return;
        end
        count = count_of(bits);
        flip_bit = flip_covered[ring][counter][count][after][0] ? 1 : 0;
        if (flip_covered[ring][counter][count][after][flip_bit])
            flip_bit = uniform(0, 1);
        else
            flip_cover++;
        flip_covered[ring][counter][count][after][flip_bit] = 1'b1;
        if (ring)
            flip_n = 4'd1 << (2 * counter + flip_bit);
        else
            flip_p = 4'd1 << (2 * counter + flip_bit);
        flip_clocks++;
    endtask

    // Every count of both counters of both rings is read by the decoder
    localparam int READ_COMBINATIONS = 2 * 2 * 4;

    bit read_covered [0:1][0:1][0:3];
    int read_cover;

    task automatic note_read(input int ring, input real phase, input int state);
        int counter, count;
        counter = reads_a(state) ? 0 : 1;
        count = count_of(counter ? model.counter_b_of(phase) : model.counter_a_of(phase));
        if (!read_covered[ring][counter][count])
            read_cover++;
        read_covered[ring][counter][count] = 1'b1;
    endtask

    // ONE CLOCK
    // The reference is read from the model's phases at the rising edge. The
    // input set before the call holds over the falling edge and this one.
    task automatic clock_once();
        longint word, expected_data, offset;
        bit     word_edge, expected_over, expected_valid;
        int     state_p, state_n;

        if (edge_number >= MAX_EDGES)
            $fatal(1, "case longer than %0d clocks", MAX_EDGES);

        @(posedge clk);
        #0.1;

        // The samplers hold unknown bits until their first rising edge with rst_n high
        samples_unknown = 1'b0;
        bubble_p = '0;
        bubble_n = '0;
        flip_p = '0;
        flip_n = '0;
        if (bubbling && edge_number >= 4) begin
            if (edge_number % 2 == 0 && bubble_cover < BUBBLE_COMBINATIONS)
                place_bubble();
            if (edge_number % 2 == 1 && flip_cover < FLIP_COMBINATIONS) begin
                place_flip(0);
                place_flip(1);
            end
        end

        // known steps
        state_p = state_read(model.taps_of(model.sampled_phase_p) ^ bubble_p);
        state_n = state_read(model.taps_of(model.sampled_phase_n) ^ bubble_n);
        if (edge_number + 2 <= MAX_EDGES)
            step_known[edge_number + 2] = edge_number >= 1
                && advance_known(learned_p, read_a_p, state_p) && advance_known(learned_n, read_a_n, state_n);
        learned_p |= both_safe(state_p);
        learned_n |= both_safe(state_n);
        read_a_p = reads_a(state_p);
        read_a_n = reads_a(state_n);
        note_read(0, model.sampled_phase_p, state_p);
        note_read(1, model.sampled_phase_n, state_n);

        difference = longint'($floor(model.sampled_phase_p)) - longint'($floor(model.sampled_phase_n));
        if (edge_number + 2 <= MAX_EDGES && step_known[edge_number + 2])
            step_ref[edge_number + 2] = difference - last_difference;
        last_difference = difference;

        // outputs of this edge
        #4.9;
        if ($isunknown({step, data, valid, over}))
            count_unknown();
        count_unknown_samples();

        // A bubble may move the phase difference by one state for its clock,
        // so the step moves by one and the next one moves back.
        if (edge_number >= 2 && bubbled[edge_number - 2] && !$isunknown(step)) begin
            offset = longint'(step) - step_ref[edge_number];
            if (offset >= -1 && offset <= 1) begin
                step_ref[edge_number] += offset;
                if (edge_number + 1 <= MAX_EDGES)
                    step_ref[edge_number + 1] -= offset;
                if (offset != 0)
                    bubble_moved_steps++;
            end
        end

        if (edge_number > 0) begin
            integral1[edge_number] = integral1[edge_number - 1] + step_ref[edge_number - 1];
            integral2[edge_number] = integral2[edge_number - 1] + integral1[edge_number - 1];
        end

        if (edge_number >= 2) begin
            case_steps++;
            checked++;
            if (step_ref[edge_number] == 15 || step_ref[edge_number] == -15)
                checked_fifteens++;
        end
        if (step !== 8'(step_ref[edge_number]) || step_ref[edge_number] > 127 || step_ref[edge_number] < -128) begin
            case_wrong_steps++;
            wrong_steps++;
            miss("step", step_ref[edge_number], step);
        end

        // The word, over and valid change at word edges only
        word_edge = (edge_number % WORD_CLOCKS) == WORD_CLOCKS - 1;
        if (word_edge) begin
            word = integral2_at(edge_number - 1) - 2 * integral2_at(edge_number - 1 - WORD_CLOCKS)
                 + integral2_at(edge_number - 1 - 2 * WORD_CLOCKS);
            expected_data = (word > FULL_WORD) ? FULL_WORD : (word < -FULL_WORD) ? -FULL_WORD : word;
            expected_over = (word > OVER_LIMIT) || (word < -OVER_LIMIT);
            case_words++;
            checked++;
            if (data !== 16'(expected_data)) begin
                case_wrong_words++;
                miss("word", expected_data, data);
            end
            if (over !== expected_over)
                miss("over", expected_over, over);
            if (over === 1'b1)
                case_over_words++;
            if (data === 16'(FULL_WORD) || data === -16'(FULL_WORD))
                case_saturated_words++;
            known_words = whole_word_known(edge_number) ? known_words + 1 : 0;
        end
        expected_valid = known_words >= VALID_WORDS;
        if (valid !== expected_valid)
            miss("valid", expected_valid, valid);
        if (expected_valid && case_valid_edge < 0) begin
            case_valid_edge = edge_number;
            case_first_valid_word = data;
        end
        if (edge_number >= WORD_CLOCKS)
            case_step_sum += step;

        edge_number++;
    endtask

    task automatic clock_at_vd(input real vd);
        set_vd(vd);
        clock_once();
    endtask

    // The input moves at a random instant of the clock. The model reads vin
    // at both edges, so a move before the falling edge gives the clock three
    // quarters of the new rate, and one after it a quarter. A case starts at
    // the falling edge, so its first clock takes the input at once.
    task automatic clock_with_step(input real vd);
        if (edge_number > 0)
            #(0.05 + 0.0148 * uniform(0, 999));
        set_vd(vd);
        clock_once();
    endtask

    // CASES
    localparam real IDLE_HZ    = 100e6;
    localparam real TYPICAL    = 135e6;     // Hz/V
    localparam real WORST      = 182e6;
    localparam real WORST_IDLE = 100.835e6;
    localparam real WORST_VOS  = 0.021;
    localparam real FAST       = 160e6;
    localparam real FAST_IDLE  = 100.5e6;
    localparam real PI         = 3.14159265358979;

    // The first valid word of a DC input, against the mean step of the
    // rings' own frequencies.
    real reset_word_error_pct;
    int  reset_valid_edge;

    task automatic reset_test();
        real vd, mean_step;
        vd = 0.0637;
        start_case("reset", IDLE_HZ, TYPICAL, 0.0, vd);
        repeat (6 * WORD_CLOCKS)
            clock_at_vd(vd);
        reset_valid_edge = case_valid_edge;
        mean_step = STATES * (model.idle_p_hz - model.idle_n_hz
                              + vd * (model.gain_p_hz_v - model.gain_n_hz_v)) / CLOCK_HZ;
        reset_word_error_pct = 100.0 * (case_first_valid_word - 1024.0 * mean_step) / FULL_SCALE;
        if (reset_word_error_pct < 0.0)
            reset_word_error_pct = -reset_word_error_pct;
        if (case_valid_edge < 0 || reset_word_error_pct > WORD_LIMIT) begin
            $display("MISS reset first valid word %0d against %0.1f", case_first_valid_word, 1024.0 * mean_step);
            failures++;
        end
    endtask

    // Parked at state 0 the rings clock counter A first, and B may miss its
    // first edge. Either way the decoder learns the counters' offset. With
    // rst_n rising 2 ns before a rising edge, the first capture lands near
    // state 6, ahead of B's dropped edge, so the offset must be learned again.
    task automatic park_case(input string name, input real park_phase, input bit drop_first_b,
                             input real lead_ns, input real offset_v, input real vd);
        reset_begin(name);
        set_part(IDLE_HZ, TYPICAL, offset_v);
        model.park_phase = park_phase;
        model.drop_first_b = drop_first_b;
        release_lead_ns = lead_ns;
        reset_end(vd);
        repeat (6 * WORD_CLOCKS)
            clock_at_vd(vd);
        if (case_valid_edge < 0) begin
            $display("MISS %s valid never rose", name);
            failures++;
        end
    endtask

    task automatic full_scale_steps();
        real levels [0:9] = '{-0.1, 0.1, -0.1, 0.1, -0.1, 0.0, 0.1, 0.0, -0.1, 0.1};
        start_case("full_scale_steps", IDLE_HZ, TYPICAL, 0.0, levels[0]);
        foreach (levels[block]) begin
            clock_with_step(levels[block]);
            repeat (3 * WORD_CLOCKS - 1)
                clock_at_vd(levels[block]);
        end
    endtask

    task automatic full_scale_sine();
        start_case("full_scale_sine", IDLE_HZ, TYPICAL, 0.0, 0.0);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(0.1 * $sin(2.0 * PI * 390e3 * clock / CLOCK_HZ));
    endtask

    task automatic full_scale_ramp();
        start_case("full_scale_ramp", IDLE_HZ, TYPICAL, -0.003, -0.1);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(-0.1 + 0.2 * clock / (32.0 * WORD_CLOCKS - 1));
    endtask

    // Jitter and input noise of a plausible part (white 60 nV/rtHz, 1/f
    // corner near 10 kHz). The reference follows the noisy phases.
    task automatic noisy_sine();
        reset_begin("noisy_sine");
        set_part(IDLE_HZ, TYPICAL, 0.004);
        model.kappa2_p_s  = 2e-19;
        model.kappa2_n_s  = 2e-19;
        model.white_v2_hz = 3.6e-15;
        model.flicker_v2  = 3.6e-11;
        model.seed        = 7;
        reset_end(0.0);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(0.1 * $sin(2.0 * PI * 123e3 * clock / CLOCK_HZ));
    endtask

    // Largest mean step of the specified range, 13.2 states, from reset.
    task automatic worst_part(input real sign);
        start_case(sign > 0 ? "worst_part_plus" : "worst_part_minus",
                   WORST_IDLE, WORST, sign * WORST_VOS, sign * 0.1);
        repeat (16 * WORD_CLOCKS)
            clock_at_vd(sign * 0.1);
    endtask

    // Full-scale steps of the worst part, where single steps reach +-16.
    task automatic worst_part_steps();
        start_case("worst_part_steps", WORST_IDLE, WORST, WORST_VOS, -0.1);
        for (int block = 0; block < 512; block++) begin
            clock_with_step((block % 2) ? 0.1 : -0.1);
            repeat (3)
                clock_at_vd((block % 2) ? 0.1 : -0.1);
        end
    endtask

    // A slow sine sweeps each ring through all its states. Bubbles and
    // counter flips are placed until every combination has had its turn.
    task automatic bubbles();
        start_case("bubbles", IDLE_HZ, TYPICAL, 0.0, 0.0);
        bubbling = 1'b1;
        for (int clock = 0; clock < 200 * WORD_CLOCKS; clock++) begin
            clock_at_vd(0.1 * $sin(2.0 * PI * 37e3 * clock / CLOCK_HZ));
            if (bubble_cover == BUBBLE_COMBINATIONS && flip_cover == FLIP_COMBINATIONS
                && edge_number % WORD_CLOCKS == 0)
                break;
        end
        bubbling = 1'b0;
        bubble_p = '0;
        bubble_n = '0;
        flip_p = '0;
        flip_n = '0;
        if (bubble_cover != BUBBLE_COMBINATIONS) begin
            $display("MISS bubbles cover %0d of %0d", bubble_cover, BUBBLE_COMBINATIONS);
            failures++;
        end
        if (flip_cover != FLIP_COMBINATIONS) begin
            $display("MISS counter flips cover %0d of %0d", flip_cover, FLIP_COMBINATIONS);
            failures++;
        end
    endtask

    // STEPS OF 15
    // Steps of +-14 to +-16 in every order, which the taps alone cannot tell
    // apart. Each ring's rate is set for every clock so that its phase lands
    // half a state past the wanted count. The model takes the trapezoid of
    // the rates at the two edges, so a clock's advance is a quarter of the
    // last rate and three quarters of its own.
    real rate_p, rate_n;                 // states a clock

    // A sudden drop in the wanted advance can ask for a negative rate, which
    // would run a ring backwards through its counters' edges. The rate is
    // held at one state a clock instead, and the reference follows the phase
    // that the ring reaches.
    task automatic set_rates(input real advance_p, input real advance_n);
        real target_p, target_n;
        target_p = $floor(model.sampled_phase_p) + 0.5 + advance_p;
        target_n = $floor(model.sampled_phase_n) + 0.5 + advance_n;
        rate_p = (target_p - model.sampled_phase_p - 0.25 * rate_p) / 0.75;
        rate_n = (target_n - model.sampled_phase_n - 0.25 * rate_n) / 0.75;
        if (rate_p < 1.0)
            rate_p = 1.0;
        if (rate_n < 1.0)
            rate_n = 1.0;
        model.idle_p_hz = rate_p * CLOCK_HZ / STATES;
        model.idle_n_hz = rate_n * CLOCK_HZ / STATES;
    endtask

    task automatic fifteens();
        int pattern [0:15] = '{0, 3, 15, 15, 16, 9, 15, 0, -15, -16, -4, -15, 14, -14, 16, 15};
        int wanted, last, advance_n;
        start_case("fifteens", IDLE_HZ, 0.0, 0.0, 0.0);
        rate_p = 2.0 * STATES * IDLE_HZ / CLOCK_HZ;
        rate_n = rate_p;
        clock_once();
        last = 0;
        for (int clock = 1; clock < 64 * WORD_CLOCKS; clock++) begin
            if ((clock / 16) % 4 == 0) begin
                wanted = pattern[clock % 16];
            end else begin
                wanted = uniform(-16, 16);
                if (uniform(0, 3) == 0)
                    wanted = (last > 0) ? -15 : 15;
            end
            advance_n = uniform(50, 70);
            set_rates(real'(advance_n + wanted), real'(advance_n));
            clock_once();
            last = wanted;
        end
    endtask

    // OVER AT ITS LIMIT
    // Steps of exactly 14 give words of 14,336, which are not over. A step of
    // 15 or 13 three clocks before a word edge has a weight of one in that
    // word. The same follows with steps of -14.
    int over_limit_words, over_past_words;

    task automatic over_limit();
        int sign, wanted, advance_n;
        start_case("over_limit", IDLE_HZ, 0.0, 0.0, 0.0);
        rate_p = 2.0 * STATES * IDLE_HZ / CLOCK_HZ;
        rate_n = rate_p;
        over_limit_words = 0;
        over_past_words = 0;
        for (int clock = 0; clock < 36 * WORD_CLOCKS; clock++) begin
            sign = (clock < 18 * WORD_CLOCKS) ? 1 : -1;
            wanted = 14;
            if (edge_number % WORD_CLOCKS == WORD_CLOCKS - 6 && (edge_number / WORD_CLOCKS) % 3 == 1)
                wanted = ((edge_number / (3 * WORD_CLOCKS)) % 2) ? 13 : 15;
            advance_n = uniform(50, 70);
            set_rates(real'(advance_n + sign * wanted), real'(advance_n));
            clock_once();
            if (edge_number % WORD_CLOCKS == 0 && (data === 16'sd14336 || data === -16'sd14336))
                over_limit_words++;
            if (edge_number % WORD_CLOCKS == 0 && (data === 16'sd14337 || data === -16'sd14337))
                over_past_words++;
        end
        if (over_limit_words == 0 || over_past_words == 0) begin
            $display("MISS over_limit words at the limit %0d, one past it %0d", over_limit_words, over_past_words);
            failures++;
        end
    endtask

    // FULL DECODING RANGE
    // Each ring's advance anywhere in 1 .. 119 states a clock, mostly held
    // for four clocks, and the extremes for three words, so the step covers
    // -118 .. +118 and whole turns.
    int full_range_low, full_range_high;

    task automatic full_range();
        int advance_p, advance_n, hold;
        start_case("full_range", IDLE_HZ, 0.0, 0.0, 0.0);
        rate_p = 2.0 * STATES * IDLE_HZ / CLOCK_HZ;
        rate_n = rate_p;
        full_range_low = 0;
        full_range_high = 0;
        for (int block = 0; block < 320; block++) begin
            advance_p = uniform(1, 119);
            advance_n = uniform(1, 119);
            hold = 4;
            case (block % 40)
                0:  begin advance_p = 119; advance_n = 1;   hold = 3 * WORD_CLOCKS; end
                20: begin advance_p = 1;   advance_n = 119; hold = 3 * WORD_CLOCKS; end
                5:  advance_p = (advance_n > 89) ? advance_n - 90 : advance_n + 30;
                10: advance_p = (advance_n > 59) ? advance_n - 60 : advance_n + 60;
                15: advance_p = (advance_n > 29) ? advance_n - 30 : advance_n + 90;
                default: ;
            endcase
            if (advance_p == 0)
                advance_p = 120 - advance_n;
            repeat (hold) begin
                set_rates(real'(advance_p), real'(advance_n));
                clock_once();
                if (step < full_range_low)
                    full_range_low = step;
                if (step > full_range_high)
                    full_range_high = step;
            end
        end
    endtask

    // OVERRANGE
    // Steps and a ramp to +-0.15 V on the cubic. The typical part stays under
    // the over limit, and a fast part (160 MHz/V, idle 100.5 MHz) passes it.
    int overrange_over_words;

    task automatic overrange_part(input string name, input real idle_hz, input real gain_hz_v);
        real levels [0:5] = '{0.15, -0.15, 0.0, -0.15, 0.15, -0.1};
        start_case(name, idle_hz, gain_hz_v, 0.0, levels[0]);
        foreach (levels[block])
            repeat (3 * WORD_CLOCKS)
                clock_at_vd(levels[block]);
        for (int clock = 0; clock < 16 * WORD_CLOCKS; clock++)
            clock_at_vd(-0.15 + 0.3 * clock / (16.0 * WORD_CLOCKS - 1));
    endtask

    task automatic overrange();
        overrange_part("overrange_typical", IDLE_HZ, TYPICAL);
        overrange_part("overrange_fast", FAST_IDLE, FAST);
        overrange_over_words = case_over_words;
        if (overrange_over_words == 0) begin
            $display("MISS overrange_fast never raised over");
            failures++;
        end
    endtask

    // The worst part ramped on its cubic to vd = +0.2 V, where steps pass +15.
    task automatic overrange_ramp();
        start_case("overrange_ramp", WORST_IDLE, WORST, WORST_VOS, 0.05);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(0.05 + 0.15 * clock / (32.0 * WORD_CLOCKS - 1));
    endtask

    // RAILS
    // The rings follow the rail table beyond +-0.1 V. A ramp from vd = 0 out
    // to vin = 0 V or vdd, held there, must saturate the word and raise over.
    int rail_over_words, rail_saturated_words;

    task automatic expect_rail_words(input string name);
        if (case_over_words == 0 || case_saturated_words == 0) begin
            $display("MISS %s over words %0d, saturated words %0d", name, case_over_words, case_saturated_words);
            failures++;
        end
        rail_over_words += case_over_words;
        rail_saturated_words += case_saturated_words;
    endtask

    task automatic rail_ramp(input string name, input real idle_hz, input real gain_hz_v,
                             input real offset_v, input real end_vd);
        reset_begin(name);
        set_part(idle_hz, gain_hz_v, offset_v);
        set_rail_table();
        reset_end(0.0);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(end_vd * clock / (32.0 * WORD_CLOCKS - 1));
        repeat (6 * WORD_CLOCKS)
            clock_at_vd(end_vd);
        expect_rail_words(name);
    endtask

    // Full-scale steps between the rails, each taken at a random instant.
    task automatic rail_steps();
        reset_begin("rail_steps");
        set_part(WORST_IDLE, WORST, WORST_VOS);
        set_rail_table();
        reset_end(-VREF);
        for (int block = 0; block < 8; block++) begin
            clock_with_step((block % 2) ? VDD - VREF : -VREF);
            repeat (4 * WORD_CLOCKS - 1)
                clock_at_vd((block % 2) ? VDD - VREF : -VREF);
        end
        expect_rail_words("rail_steps");
    endtask

    // vin = 0 V from reset, as while the rail is not yet up.
    real rail_vin0_mean_step;

    task automatic rail_vin0();
        reset_begin("rail_vin0");
        set_part(IDLE_HZ, TYPICAL, 0.0);
        set_rail_table();
        reset_end(-VREF);
        repeat (8 * WORD_CLOCKS)
            clock_at_vd(-VREF);
        rail_vin0_mean_step = real'(case_step_sum) / (edge_number - WORD_CLOCKS);
        expect_rail_words("rail_vin0");
    endtask

    // DECODER
    // Every state reads exactly, and one wrong tap moves it by one state at
    // most, tap 0 only at its own transitions.
    int decode_cases;

    task automatic decoder_states();
        int distance;
        decode_cases = 0;
        for (int state = 0; state < STATES; state++) begin
            probe_taps = model.taps_of(state + 0.5);
            #1;
            decode_cases++;
            if (probe_state !== 5'(state)) begin
                $display("MISS decode of state %0d read %0d", state, probe_state);
                failures++;
            end
            for (int tap = 0; tap < 15; tap++) begin
                if (!tap_may_flip(state, tap))
                    continue;
                probe_taps = model.taps_of(state + 0.5) ^ (15'd1 << tap);
                #1;
                decode_cases++;
                distance = (int'(probe_state) - state + STATES) % STATES;
                if ($isunknown(probe_state) || (distance > 1 && distance < STATES - 1)) begin
                    $display("MISS decode of state %0d with tap %0d wrong read %0d", state, tap, probe_state);
                    failures++;
                end
            end
        end
    endtask

    // RUN
    initial begin
        failures = 0;
        checked = 0;
        checked_fifteens = 0;
        unknown_outputs = 0;
        unknown_samples = 0;
        wrong_steps = 0;
        bubbling = 1'b0;
        bubble_clocks = 0;
        bubble_moved_steps = 0;
        bubble_cover = 0;
        flip_clocks = 0;
        flip_cover = 0;
        read_cover = 0;
        rail_over_words = 0;
        rail_saturated_words = 0;

        reset_test();
        park_case("park_state_0", 0.5, 1'b0, 0.0, 0.003, -0.042);
        park_case("park_first_b_dropped", 15.5, 1'b1, 0.0, -0.002, 0.071);
        park_case("park_state_0_first_b_dropped", 0.5, 1'b1, 0.0, 0.001, 0.013);
        park_case("park_state_0_first_b_dropped_early_release", 0.5, 1'b1, 2.0, 0.002, -0.023);
        full_scale_steps();
        full_scale_sine();
        full_scale_ramp();
        noisy_sine();
        worst_part(1.0);
        worst_part(-1.0);
        fifteens();
        bubbles();
        over_limit();
        full_range();
        $display("full_range_low_step = %0d", full_range_low);
        $display("full_range_high_step = %0d", full_range_high);
        overrange();

        worst_part_steps();
        $display("worst_step_steps = %0d", case_steps);
        $display("worst_step_wrong_steps = %0d", case_wrong_steps);
        $display("worst_step_wrong_words = %0d", case_wrong_words);

        overrange_ramp();
        $display("overrange_ramp_steps = %0d", case_steps);
        $display("overrange_ramp_wrong_steps = %0d", case_wrong_steps);
        $display("overrange_ramp_over_words = %0d", case_over_words);

        rail_ramp("rail_ramp_vin0", IDLE_HZ, TYPICAL, 0.0, -VREF);
        rail_ramp("rail_ramp_vdd", IDLE_HZ, TYPICAL, 0.0, VDD - VREF);
        rail_ramp("rail_ramp_vin0_worst", WORST_IDLE, WORST, WORST_VOS, -VREF);
        rail_ramp("rail_ramp_vdd_worst", WORST_IDLE, WORST, WORST_VOS, VDD - VREF);
        rail_steps();
        rail_vin0();
        $display("rail_vin0_steps = %0d", case_steps);
        $display("rail_vin0_wrong_steps = %0d", case_wrong_steps);
        $display("rail_vin0_mean_step = %0.2f", rail_vin0_mean_step);

        decoder_states();
        if (read_cover != READ_COMBINATIONS) begin
            $display("MISS counter reads cover %0d of %0d", read_cover, READ_COMBINATIONS);
            failures++;
        end

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $display("wrong_steps = %0d", wrong_steps);
        $display("checked_fifteens = %0d", checked_fifteens);
        $display("decode_cases = %0d", decode_cases);
        $display("bubble_clocks = %0d", bubble_clocks);
        $display("bubble_moved_steps = %0d", bubble_moved_steps);
        $display("bubble_cover = %0d", bubble_cover);
        $display("flip_clocks = %0d", flip_clocks);
        $display("flip_cover = %0d", flip_cover);
        $display("read_cover = %0d", read_cover);
        $display("overrange_over_words = %0d", overrange_over_words);
        $display("rail_over_words = %0d", rail_over_words);
        $display("rail_saturated_words = %0d", rail_saturated_words);
        $display("reset_valid_edge = %0d", reset_valid_edge);
        $display("reset_word_error_pct = %0.4f", reset_word_error_pct);
        $display("unknown_samples = %0d", unknown_samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("rtl bench complete");
        $finish;
    end

endmodule
