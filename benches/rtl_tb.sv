// Self-checking bench of megring_dsp driven by the real-number model.
`timescale 1ns/1ps

module rtl_tb;

    localparam real CLOCK_HZ    = 50e6;
    localparam real HALF_PERIOD = 10.0;          // ns
    localparam int  STATES      = 30;
    localparam int  WORD_CLOCKS = 32;
    localparam int  VALID_EDGE  = 127;           // fourth word edge after rst_n rises
    localparam int  OVER_LIMIT  = 14336;
    localparam int  FULL_SCALE  = 17203;         // words for a span of 16.8 states a clock
    localparam real WORD_LIMIT  = 0.5;           // % of full scale
    localparam int  MAX_EDGES   = 4096;
    localparam real VREF        = 0.7;

    logic               clk = 1'b0;
    logic               rst_n;                   // unknown until the first case drives it low
    real                vin = VREF, vref = VREF;
    logic [14:0]        model_qp, model_qn;
    logic [14:0]        bubble_p = '0, bubble_n = '0;
    bit                 taps_unknown = 1'b1;
    logic [14:0]        qp, qn;
    logic signed [5:0]  step;
    logic signed [15:0] data;
    logic               valid, over;

    megring_model model (
        .vin   (vin),
        .vref  (vref),
        .clk   (clk),
        .rst_n (rst_n),
        .qp    (model_qp),
        .qn    (model_qn)
    );

    // SAMPLER FAULTS
    // The bench stands in for the samplers' unknown bits under reset and for
    // a metastable sampler, which the model has neither of.
    assign qp = taps_unknown ? 'x : model_qp ^ bubble_p;
    assign qn = taps_unknown ? 'x : model_qn ^ bubble_n;

    megring_dsp dut (
        .clk   (clk),
        .rst_n (rst_n),
        .qp    (qp),
        .qn    (qn),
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

    // REFERENCE
    // Step and sinc2 of the steps from the model's sampled phases, indexed by
    // the clock edge after which the dsp shows them. Edge 0 is the first
    // rising edge with rst_n high.
    longint step_ref [0:MAX_EDGES];
    longint integral1 [0:MAX_EDGES];
    longint integral2 [0:MAX_EDGES];
    bit     bubbled [0:MAX_EDGES];
    longint difference, last_difference;
    int     edge_number;

    function automatic longint integral2_at(input int index);
        return (index < 0) ? 0 : integral2[index];
    endfunction

    // TALLIES
    string  case_name;
    bit     apart;                   // misses of this case are known and counted on their own
    int     failures, checked, checked_fifteens, unknown_outputs;
    int     case_steps, case_wrong_steps, case_words, case_wrong_words, case_over_words;
    longint case_step_sum;
    int     first_wrong_edge;
    int     first_valid_word;

    task automatic miss(input string what, input longint expected, input longint seen);
        if (!apart) begin
            if (failures < 20)
                $display("MISS %s %s at edge %0d: expected %0d, read %0d",
                         case_name, what, edge_number, expected, seen);
            failures++;
        end
    endtask

    task automatic count_unknown();
        logic [23:0] outputs;
        outputs = {step, data, valid, over};
        for (int bit_index = 0; bit_index < 24; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown_outputs++;
    endtask

    // $countones counts only ones, so an unknown tap word decodes to a known
    // state and does not reach the outputs as X. The retimed taps are
    // checked directly.
    int unknown_taps;

    task automatic count_unknown_taps();
        if ($isunknown({dut.qp_retimed, dut.qn_retimed})) begin
            if (unknown_taps == 0)
                $display("MISS %s retimed taps unknown at %0t", case_name, $realtime);
            unknown_taps++;
            failures++;
        end
    endtask

    // PARTS
    // A part is its mean idle frequency, differential gain and input offset,
    // with half the gain on each ring. Noise is off unless asked for.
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
    endtask

    task automatic set_vd(input real vd);
        vin = VREF + vd;
    endtask

    // RESET
    // rst_n falls just after a rising edge and the samplers' bits go unknown.
    // The part is set while rst_n is low, and rst_n rises on a falling edge.
    task automatic reset_begin(input string name, input bit known_misses);
        @(posedge clk);
        #1;
        rst_n = 1'b0;
        taps_unknown = 1'b1;
        bubble_p = '0;
        bubble_n = '0;
        case_name = name;
        apart = known_misses;
        #1;
        count_unknown();
        count_unknown_taps();
    endtask

    task automatic reset_end(input real vd);
        set_vd(vd);
        repeat (3) begin
            @(posedge clk);
            #5;
            count_unknown();
            count_unknown_taps();
        end
        @(negedge clk);
        rst_n <= 1'b1;

        edge_number = 0;
        difference = 0;
        last_difference = 0;
        for (int index = 0; index <= MAX_EDGES; index++) begin
            step_ref[index] = 0;
            bubbled[index] = 1'b0;
        end
        integral1[0] = 0;
        integral2[0] = 0;
        case_steps = 0;
        case_wrong_steps = 0;
        case_words = 0;
        case_wrong_words = 0;
        case_over_words = 0;
        case_step_sum = 0;
        first_wrong_edge = -1;
        first_valid_word = 0;
    endtask

    task automatic start_case(input string name, input bit known_misses, input real idle_hz,
                              input real gain_hz_v, input real offset_v, input real vd);
        reset_begin(name, known_misses);
        set_part(idle_hz, gain_hz_v, offset_v);
        reset_end(vd);
    endtask

    // BUBBLES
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

    // ONE CLOCK
    // The reference is read from the model's phases at the rising edge. The
    // input set before the call holds over the falling edge and this one.
    task automatic clock_once();
        longint word, offset;
        bit     word_edge;

        if (edge_number >= MAX_EDGES)
            $fatal(1, "case longer than %0d clocks", MAX_EDGES);

        @(posedge clk);
        #0.1;

        // The samplers hold unknown bits until their first rising edge with rst_n high
        taps_unknown = 1'b0;
        bubble_p = '0;
        bubble_n = '0;
        if (bubbling && bubble_cover < BUBBLE_COMBINATIONS && edge_number >= 4 && edge_number % 2 == 0)
            place_bubble();

        difference = longint'($floor(model.sampled_phase_p)) - longint'($floor(model.sampled_phase_n));
        if (edge_number + 2 <= MAX_EDGES)
            step_ref[edge_number + 2] = difference - last_difference;
        last_difference = difference;

        // outputs of this edge
        #4.9;
        if ($isunknown({step, data, valid, over}))
            count_unknown();
        count_unknown_taps();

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
            case_step_sum += step;
            if (!apart) begin
                checked++;
                if (step_ref[edge_number] == 15 || step_ref[edge_number] == -15)
                    checked_fifteens++;
            end
        end
        if (step !== 6'(step_ref[edge_number]) || step_ref[edge_number] > 31 || step_ref[edge_number] < -32) begin
            case_wrong_steps++;
            if (first_wrong_edge < 0)
                first_wrong_edge = edge_number;
            miss("step", step_ref[edge_number], step);
        end

        word_edge = (edge_number % WORD_CLOCKS) == WORD_CLOCKS - 1;
        if (word_edge) begin
            word = integral2_at(edge_number - 1) - 2 * integral2_at(edge_number - 1 - WORD_CLOCKS)
                 + integral2_at(edge_number - 1 - 2 * WORD_CLOCKS);
            case_words++;
            if (!apart)
                checked++;
            if (data !== 16'(word) || word > 32767 || word < -32768) begin
                case_wrong_words++;
                miss("word", word, data);
            end
            if (over === 1'b1)
                case_over_words++;
            if (over !== ((word > OVER_LIMIT) || (word < -OVER_LIMIT)))
                miss("over", (word > OVER_LIMIT) || (word < -OVER_LIMIT), over);
        end
        if (valid !== (edge_number >= VALID_EDGE))
            miss("valid", edge_number >= VALID_EDGE, valid);
        if (edge_number == VALID_EDGE)
            first_valid_word = data;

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

    task automatic reset_test();
        real vd, mean_step;
        vd = 0.0637;
        start_case("reset", 1'b0, IDLE_HZ, TYPICAL, 0.0, vd);
        repeat (6 * WORD_CLOCKS)
            clock_at_vd(vd);
        mean_step = STATES * (model.idle_p_hz - model.idle_n_hz
                              + vd * (model.gain_p_hz_v - model.gain_n_hz_v)) / CLOCK_HZ;
        reset_word_error_pct = 100.0 * (first_valid_word - 1024.0 * mean_step) / FULL_SCALE;
        if (reset_word_error_pct < 0.0)
            reset_word_error_pct = -reset_word_error_pct;
        if (reset_word_error_pct > WORD_LIMIT) begin
            $display("MISS reset first valid word %0d against %0.1f", first_valid_word, 1024.0 * mean_step);
            failures++;
        end
    endtask

    task automatic full_scale_steps();
        real levels [0:9] = '{-0.1, 0.1, -0.1, 0.1, -0.1, 0.0, 0.1, 0.0, -0.1, 0.1};
        start_case("full_scale_steps", 1'b0, IDLE_HZ, TYPICAL, 0.0, levels[0]);
        foreach (levels[block]) begin
            clock_with_step(levels[block]);
            repeat (3 * WORD_CLOCKS - 1)
                clock_at_vd(levels[block]);
        end
    endtask

    task automatic full_scale_sine();
        start_case("full_scale_sine", 1'b0, IDLE_HZ, TYPICAL, 0.0, 0.0);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(0.1 * $sin(2.0 * PI * 390e3 * clock / CLOCK_HZ));
    endtask

    task automatic full_scale_ramp();
        start_case("full_scale_ramp", 1'b0, IDLE_HZ, TYPICAL, -0.003, -0.1);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(-0.1 + 0.2 * clock / (32.0 * WORD_CLOCKS - 1));
    endtask

    // Jitter and input noise of a plausible part (white 60 nV/rtHz, 1/f
    // corner near 10 kHz). The reference follows the noisy phases.
    task automatic noisy_sine();
        reset_begin("noisy_sine", 1'b0);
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
        start_case(sign > 0 ? "worst_part_plus" : "worst_part_minus", 1'b0,
                   WORST_IDLE, WORST, sign * WORST_VOS, sign * 0.1);
        repeat (16 * WORD_CLOCKS)
            clock_at_vd(sign * 0.1);
    endtask

    // A slow sine sweeps each ring through all its states, and a bubble is
    // placed until every state of each ring has had every tap flipped.
    task automatic bubbles();
        start_case("bubbles", 1'b0, IDLE_HZ, TYPICAL, 0.0, 0.0);
        bubbling = 1'b1;
        for (int clock = 0; clock < 120 * WORD_CLOCKS; clock++) begin
            clock_at_vd(0.1 * $sin(2.0 * PI * 37e3 * clock / CLOCK_HZ));
            if (bubble_cover == BUBBLE_COMBINATIONS && edge_number % WORD_CLOCKS == 0)
                break;
        end
        bubbling = 1'b0;
        bubble_p = '0;
        bubble_n = '0;
        if (bubble_cover != BUBBLE_COMBINATIONS) begin
            $display("MISS bubbles cover %0d of %0d", bubble_cover, BUBBLE_COMBINATIONS);
            failures++;
        end
    endtask

    // STEPS OF 15
    // A step of +15 follows a positive step and -15 a step of zero or less.
    // Each ring's rate is set for every clock so that its phase lands half a
    // state past the wanted count. The model takes the trapezoid of the rates
    // at the two edges, so a clock's advance is a quarter of the last rate and
    // three quarters of its own.
    real rate_p, rate_n;                 // states a clock

    task automatic set_rates(input real advance_p, input real advance_n);
        real target_p, target_n;
        target_p = $floor(model.sampled_phase_p) + 0.5 + advance_p;
        target_n = $floor(model.sampled_phase_n) + 0.5 + advance_n;
        rate_p = (target_p - model.sampled_phase_p - 0.25 * rate_p) / 0.75;
        rate_n = (target_n - model.sampled_phase_n - 0.25 * rate_n) / 0.75;
        model.idle_p_hz = rate_p * CLOCK_HZ / STATES;
        model.idle_n_hz = rate_n * CLOCK_HZ / STATES;
    endtask

    task automatic fifteens();
        int pattern [0:15] = '{0, 3, 15, 15, 15, 9, 15, 0, -15, -15, -4, -15, 14, -14, 1, 15};
        int wanted, last, advance_n;
        start_case("fifteens", 1'b0, IDLE_HZ, 0.0, 0.0, 0.0);
        rate_p = 2.0 * STATES * IDLE_HZ / CLOCK_HZ;
        rate_n = rate_p;
        clock_once();
        last = 0;
        for (int clock = 1; clock < 64 * WORD_CLOCKS; clock++) begin
            if ((clock / 16) % 4 == 0) begin
                wanted = pattern[clock % 16];
            end else begin
                wanted = uniform(-14, 14);
                if (uniform(0, 3) == 0)
                    wanted = (last > 0) ? 15 : -15;
            end
            advance_n = uniform(50, 70);
            set_rates(real'(advance_n + wanted), real'(advance_n));
            clock_once();
            last = wanted;
        end
    endtask

    // OVERRANGE
    // Steps and a ramp to +-0.15 V. The typical part stays under the over
    // limit. A fast part (160 MHz/V, idle 100.5 MHz) passes it while every
    // step still lies within the window, and must raise over.
    int overrange_over_words;

    task automatic overrange_part(input string name, input real idle_hz, input real gain_hz_v);
        real levels [0:5] = '{0.15, -0.15, 0.0, -0.15, 0.15, -0.1};
        start_case(name, 1'b0, idle_hz, gain_hz_v, 0.0, levels[0]);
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

    // KNOWN FOLDS
    // A full-scale step at the worst part can give +15 right after a negative
    // step, which the sign rule reads as -15.
    task automatic worst_part_steps();
        start_case("worst_part_steps", 1'b1, WORST_IDLE, WORST, WORST_VOS, -0.1);
        for (int block = 0; block < 512; block++) begin
            clock_with_step((block % 2) ? 0.1 : -0.1);
            repeat (3)
                clock_at_vd((block % 2) ? 0.1 : -0.1);
        end
    endtask

    // The worst part ramped to vd = +0.2 V, where steps pass +15 and fold.
    task automatic overrange_ramp();
        start_case("overrange_ramp", 1'b1, WORST_IDLE, WORST, WORST_VOS, 0.05);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(0.05 + 0.15 * clock / (32.0 * WORD_CLOCKS - 1));
    endtask

    // vin = 0 V while the rail is down. The cubic does not clip, so the rings
    // are set to their frequencies with the front end fully steered (ring P at
    // 60.3 MHz, ring N at 140.1 MHz) and no gain.
    task automatic overrange_vin0();
        reset_begin("overrange_vin0", 1'b1);
        set_part(IDLE_HZ, 0.0, 0.0);
        model.idle_p_hz = 60.3e6;
        model.idle_n_hz = 140.1e6;
        reset_end(-VREF);
        repeat (8 * WORD_CLOCKS)
            clock_at_vd(-VREF);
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
        real first_fold_mv;
        failures = 0;
        checked = 0;
        checked_fifteens = 0;
        unknown_outputs = 0;
        unknown_taps = 0;
        bubbling = 1'b0;
        bubble_clocks = 0;
        bubble_moved_steps = 0;
        bubble_cover = 0;

        reset_test();
        full_scale_steps();
        full_scale_sine();
        full_scale_ramp();
        noisy_sine();
        worst_part(1.0);
        worst_part(-1.0);
        fifteens();
        bubbles();
        overrange();

        worst_part_steps();
        $display("worst_step_steps = %0d", case_steps);
        $display("worst_step_wrong_steps = %0d", case_wrong_steps);
        $display("worst_step_wrong_words = %0d", case_wrong_words);

        overrange_ramp();
        $display("overrange_ramp_steps = %0d", case_steps);
        $display("overrange_ramp_wrong_steps = %0d", case_wrong_steps);
        $display("overrange_ramp_words = %0d", case_words);
        $display("overrange_ramp_wrong_words = %0d", case_wrong_words);
        $display("overrange_ramp_over_words = %0d", case_over_words);
        first_fold_mv = (first_wrong_edge < 0) ? 0.0
                      : 1e3 * (0.05 + 0.15 * (first_wrong_edge - 2) / (32.0 * WORD_CLOCKS - 1));
        $display("overrange_ramp_first_fold_mv = %0.1f", first_fold_mv);

        overrange_vin0();
        $display("overrange_vin0_steps = %0d", case_steps);
        $display("overrange_vin0_wrong_steps = %0d", case_wrong_steps);
        $display("overrange_vin0_words = %0d", case_words);
        $display("overrange_vin0_wrong_words = %0d", case_wrong_words);
        $display("overrange_vin0_over_words = %0d", case_over_words);
        $display("overrange_vin0_mean_step = %0.2f", real'(case_step_sum) / case_steps);

        decoder_states();

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $display("checked_fifteens = %0d", checked_fifteens);
        $display("decode_cases = %0d", decode_cases);
        $display("bubble_clocks = %0d", bubble_clocks);
        $display("bubble_moved_steps = %0d", bubble_moved_steps);
        $display("bubble_cover = %0d", bubble_cover);
        $display("overrange_over_words = %0d", overrange_over_words);
        $display("reset_word_error_pct = %0.4f", reset_word_error_pct);
        $display("unknown_taps = %0d", unknown_taps);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("rtl bench complete");
        $finish;
    end

endmodule
