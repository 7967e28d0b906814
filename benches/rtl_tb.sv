// Self-checking bench of megring_dsp driven by two behavioural rings.
`timescale 1ns/1ps

module rtl_tb;

    localparam real CLOCK_HZ    = 50e6;
    localparam real HALF_PERIOD = 10.0;          // ns
    localparam int  STATES      = 30;
    localparam int  WORD_CLOCKS = 32;
    localparam int  VALID_EDGE  = 127;           // fourth word edge after rst_n rises
    localparam int  OVER_LIMIT  = 14336;
    localparam int  MAX_EDGES   = 4096;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [14:0]        qp = '0, qn = '0;
    logic signed [5:0]  step;
    logic signed [15:0] data;
    logic               valid, over;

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

    // RINGS
    // Unwrapped phase of each ring in states, two states per ring cycle.
    real    phase_p, phase_n;
    integer seed = 20261;

    // Odd taps are inverted, so state s holds ones on taps 0 .. s-1 while
    // filling and on taps s-15 .. 14 while emptying.
    function automatic logic [14:0] taps_of(input real phase);
        longint state;
        logic [14:0] level;
        state = longint'($floor(phase)) % STATES;
        if (state < 0)
            state += STATES;
        for (int tap = 0; tap < 15; tap++)
            level[tap] = ((state - tap - 1 + STATES) % STATES) < 15;
        return level ^ 15'h2aaa;
    endfunction

    function automatic real states_per_clock(input real frequency);
        return STATES * frequency / CLOCK_HZ;
    endfunction

    function automatic int uniform(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // REFERENCE
    // True step and sinc2 of the true steps, indexed by the clock edge after
    // which the dsp shows them. Edge 0 is the first rising edge with rst_n high.
    longint step_ref [0:MAX_EDGES];
    longint integral1 [0:MAX_EDGES];
    longint integral2 [0:MAX_EDGES];
    longint difference, last_difference;
    int     edge_number;

    function automatic longint integral2_at(input int index);
        return (index < 0) ? 0 : integral2[index];
    endfunction

    // TALLIES
    bit     apart;                   // misses of this case are known and counted on their own
    int     failures, checked, checked_fifteens, unknown_outputs;
    int     case_steps, case_wrong_steps, case_words, case_wrong_words, case_over_words;
    longint case_step_sum;
    int     first_wrong_edge;

    task automatic miss(input string what, input longint expected, input longint seen);
        if (!apart) begin
            if (failures < 20)
                $display("MISS %s at edge %0d: expected %0d, read %0d", what, edge_number, expected, seen);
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

    // RESET
    // The samplers' bits are unknown while rst_n is low and the rings sit
    // parked at the same phase. rst_n rises on a falling clock edge.
    task automatic reset_case(input bit known_misses);
        @(posedge clk);
        #1;
        rst_n = 1'b0;
        qp = 'x;
        qn = 'x;
        #1;
        count_unknown();
        repeat (3) begin
            @(posedge clk);
            #5;
            count_unknown();
        end
        qp = '0;
        qn = '0;
        @(negedge clk);
        rst_n = 1'b1;

        phase_p = 0.5;
        phase_n = 0.5;
        apart = known_misses;
        edge_number = 0;
        difference = 0;
        last_difference = 0;
        for (int index = 0; index <= MAX_EDGES; index++)
            step_ref[index] = 0;
        integral1[0] = 0;
        integral2[0] = 0;
        case_steps = 0;
        case_wrong_steps = 0;
        case_words = 0;
        case_wrong_words = 0;
        case_over_words = 0;
        case_step_sum = 0;
        first_wrong_edge = -1;
    endtask

    // ONE CLOCK
    // Advances are the states each ring moves in the clock period that ends at
    // this edge; the first covers only the half period after rst_n rises.
    task automatic clock_once(input real advance_p, input real advance_n);
        longint word;
        bit     word_edge;

        if (edge_number >= MAX_EDGES)
            $fatal(1, "case longer than %0d clocks", MAX_EDGES);

        if (edge_number == 0) begin
            phase_p += 0.5 * advance_p;
            phase_n += 0.5 * advance_n;
        end else begin
            phase_p += advance_p;
            phase_n += advance_n;
        end

        // samplers, with their clock-to-Q
        @(posedge clk);
        #0.3;
        qp = taps_of(phase_p);
        qn = taps_of(phase_n);
        difference = longint'($floor(phase_p)) - longint'($floor(phase_n));
        if (edge_number + 2 <= MAX_EDGES)
            step_ref[edge_number + 2] = difference - last_difference;
        last_difference = difference;

        if (edge_number > 0) begin
            integral1[edge_number] = integral1[edge_number - 1] + step_ref[edge_number - 1];
            integral2[edge_number] = integral2[edge_number - 1] + integral1[edge_number - 1];
        end

        // outputs of this edge
        #4.7;
        if ($isunknown({step, data, valid, over}))
            count_unknown();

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

        edge_number++;
    endtask

    // DIFFERENTIAL INPUT
    // Ring P speeds up and ring N slows down by half the gain each.
    task automatic clock_at_vd(input real idle_hz, input real gain_hz_per_v, input real offset_v,
                               input real vd);
        real swing;
        swing = 0.5 * gain_hz_per_v * (vd + offset_v);
        clock_once(states_per_clock(idle_hz + swing), states_per_clock(idle_hz - swing));
    endtask

    // Even advances keep both rings half a state off a tap change, so the
    // step is exactly the wanted one from the first half period on.
    task automatic clock_at_step(input int wanted);
        int advance_n;
        advance_n = 2 * uniform(25, 35);
        clock_once(real'(advance_n + wanted), real'(advance_n));
    endtask

    // CASES
    localparam real IDLE_HZ    = 100e6;
    localparam real TYPICAL    = 135e6;     // Hz/V
    localparam real WORST      = 182e6;
    localparam real WORST_IDLE = 100.835e6;
    localparam real WORST_VOS  = 0.021;

    task automatic full_scale_steps();
        real levels [0:9] = '{-0.1, 0.1, -0.1, 0.1, -0.1, 0.0, 0.1, 0.0, -0.1, 0.1};
        reset_case(1'b0);
        foreach (levels[block])
            repeat (3 * WORD_CLOCKS)
                clock_at_vd(IDLE_HZ, TYPICAL, 0.0, levels[block]);
    endtask

    task automatic full_scale_sine();
        reset_case(1'b0);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(IDLE_HZ, TYPICAL, 0.0, 0.1 * $sin(2.0 * 3.14159265358979 * 390e3 * clock / CLOCK_HZ));
    endtask

    task automatic full_scale_ramp();
        reset_case(1'b0);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(IDLE_HZ, TYPICAL, -0.003, -0.1 + 0.2 * clock / (32.0 * WORD_CLOCKS - 1));
    endtask

    // Largest mean step of the specified range, 13.2 states, from reset.
    task automatic worst_part(input real sign);
        reset_case(1'b0);
        repeat (16 * WORD_CLOCKS)
            clock_at_vd(WORST_IDLE, WORST, sign * WORST_VOS, sign * 0.1);
    endtask

    // A step of +15 follows a positive step and -15 a step of zero or less.
    task automatic fifteens();
        int pattern [0:15] = '{0, 3, 15, 15, 15, 9, 15, 0, -15, -15, -4, -15, 14, -14, 1, 15};
        int wanted, last;
        reset_case(1'b0);
        last = 0;
        for (int clock = 0; clock < 64 * WORD_CLOCKS; clock++) begin
            if ((clock / 16) % 4 == 0) begin
                wanted = pattern[clock % 16];
            end else begin
                wanted = uniform(-14, 14);
                if (uniform(0, 3) == 0)
                    wanted = (last > 0) ? 15 : -15;
            end
            clock_at_step(wanted);
            last = wanted;
        end
    endtask

    // A full-scale step at the worst part can give +15 right after a negative
    // step, which the sign rule reads as -15. Recorded apart from failures.
    // The input steps at a random point of the first clock of each block.
    task automatic worst_part_steps();
        real vd, last_vd, share;
        reset_case(1'b1);
        last_vd = -0.1;
        for (int block = 0; block < 512; block++) begin
            vd = (block % 2) ? 0.1 : -0.1;
            share = uniform(0, 999) / 1000.0;
            clock_at_vd(WORST_IDLE, WORST, WORST_VOS, share * last_vd + (1.0 - share) * vd);
            repeat (3)
                clock_at_vd(WORST_IDLE, WORST, WORST_VOS, vd);
            last_vd = vd;
        end
    endtask

    // OVERRANGE
    // The worst part ramped to vd = +0.2 V, and vin = 0 V while the rail is
    // down (ring P at 60 MHz, ring N at 140 MHz). Their misses are recorded
    // and kept out of failures.
    task automatic overrange_ramp();
        reset_case(1'b1);
        for (int clock = 0; clock < 32 * WORD_CLOCKS; clock++)
            clock_at_vd(WORST_IDLE, WORST, WORST_VOS, 0.05 + 0.15 * clock / (32.0 * WORD_CLOCKS - 1));
    endtask

    task automatic overrange_vin0();
        reset_case(1'b1);
        repeat (8 * WORD_CLOCKS)
            clock_once(states_per_clock(60.3e6), states_per_clock(140.1e6));
    endtask

    // DECODER
    // Every state reads exactly, and one wrong tap moves it by one state at
    // most, except tap 0 away from its own transitions (states 0, 1, 15, 16),
    // where a sampler cannot be metastable.
    int decode_cases;

    task automatic decoder_states();
        int distance;
        decode_cases = 0;
        for (int state = 0; state < STATES; state++) begin
            probe_taps = taps_of(state + 0.5);
            #1;
            decode_cases++;
            if (probe_state !== 5'(state)) begin
                $display("MISS decode of state %0d read %0d", state, probe_state);
                failures++;
            end
            for (int tap = 0; tap < 15; tap++) begin
                if (tap == 0 && state != 0 && state != 1 && state != 15 && state != 16)
                    continue;
                probe_taps = taps_of(state + 0.5) ^ (15'd1 << tap);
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

        decoder_states();
        full_scale_steps();
        full_scale_sine();
        full_scale_ramp();
        worst_part(1.0);
        worst_part(-1.0);
        fifteens();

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

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $display("checked_fifteens = %0d", checked_fifteens);
        $display("decode_cases = %0d", decode_cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("rtl bench complete");
        $finish;
    end

endmodule
