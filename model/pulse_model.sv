// =============================================================================
// pulse_model.sv    pulse, bench clock phase and symbol-rate taps
// =============================================================================
`timescale 1ns / 1ps

module pulse_model;
    import model_params::*;

    // -------------------------------------------------------------------------
    // Grid and taps
    // -------------------------------------------------------------------------
    localparam int  FINE = 250;       // points per UI, 0.25 ps
    localparam int  SPAN = 160;       // UI of pulse from the grid start
    localparam int  PRE  = PRE_TAPS;
    localparam int  POST = POST_TAPS;
    localparam int  TAPS = PRE + POST + 1;
    localparam real FOOT = 0.002;

    channel u_channel ();
    ctle    u_ctle ();

    real    step;
    longint first;
    real    channel_sample [];
    real    channel_mean [];
    bit     prepared = 0;

    real    pulse [];
    real    ts_position;
    bit     ready         [CODES];
    real    sampling_time [CODES];
    real    peak_time     [CODES];
    real    tail          [CODES];
    real    tap           [CODES][TAPS];
    real    slope         [CODES][TAPS];

    function automatic real time_at(input real index);
        return (real'(first) + index) * step;
    endfunction

    // Pulse and its central-difference slope between grid points, by linear
    // interpolation, at a position counted in steps from the grid start
    function automatic real value_at(input real position);
        int  index = int'($floor(position));
        real part  = position - real'(index);
        return pulse[index] + part * (pulse[index + 1] - pulse[index]);
    endfunction

    function automatic real slope_at(input real position);
        int  index = int'($floor(position));
        real part  = position - real'(index);
        real here  = (pulse[index + 1] - pulse[index - 1]) / (2.0 * step);
        real next  = (pulse[index + 2] - pulse[index]) / (2.0 * step);
        return here + part * (next - here);
    endfunction

    // -------------------------------------------------------------------------
    // Transmitted unit pulse
    // -------------------------------------------------------------------------
    // One UI at LEVELS unit 1 (2 tx_swing V differential open circuit), with
    // linear edges of tx_edge / 0.6 centred on the symbol boundaries, sent at
    // chan_delay so that the grid carries the channel's delay exactly.
    function automatic real rise(input real t);
        real ramp = tx_edge / 0.6;
        if (t <= -ramp / 2) return 0.0;
        if (t >= ramp / 2) return 1.0;
        return (t + ramp / 2) / ramp;
    endfunction

    function automatic real rise_integral(input real t);
        real ramp = tx_edge / 0.6;
        if (t <= -ramp / 2) return 0.0;
        if (t >= ramp / 2) return t;
        return (t + ramp / 2) * (t + ramp / 2) / (2.0 * ramp);
    endfunction

    function automatic real unit_pulse(input real t);
        return 2.0 * tx_swing * (rise(t - chan_delay) - rise(t - chan_delay - ui));
    endfunction

    function automatic real unit_pulse_mean(input real t);
        real start = t - chan_delay;
        return 2.0 * tx_swing * (rise_integral(start + step) - rise_integral(start)
                                 - rise_integral(start + step - ui) + rise_integral(start - ui)) / step;
    endfunction

    // -------------------------------------------------------------------------
    // Channel response, once
    // -------------------------------------------------------------------------
    function automatic void prepare();
        real drive_sample [], drive_mean [];
        if (prepared) return;
        require(loaded, "parameters not loaded");
        step  = ui / FINE;
        first = longint'($floor((chan_delay - ui) / step));
        drive_sample = new[SPAN * FINE + 1];
        drive_mean   = new[SPAN * FINE + 1];
        foreach (drive_sample[n]) begin
            drive_sample[n] = unit_pulse(time_at(n));
            drive_mean[n]   = unit_pulse_mean(time_at(n));
        end
        u_channel.filter(step, drive_sample, drive_mean, channel_sample);
        lti_sections::step_means(channel_sample, channel_mean);
        prepared = 1;
    endfunction

    // -------------------------------------------------------------------------
    // Pulse at one CTLE code
    // -------------------------------------------------------------------------
    function automatic void compute(input int code);
        int  peak, foot;
        real highest, level, position;
        prepare();
        u_ctle.filter(code, step, channel_sample, channel_mean, pulse);

        peak = 0;
        foreach (pulse[n]) begin
            require(finite(pulse[n]), $sformatf("ctle code %0d: pulse not finite at %g s", code, time_at(n)));
            if (pulse[n] > pulse[peak]) peak = n;
        end
        highest = pulse[peak];
        require(highest > 0, $sformatf("ctle code %0d: the pulse has no positive peak", code));

        // bench clock: h(ts - T) = 0 at the interpolated foot crossing
        level = FOOT * highest;
        foot  = -1;
        for (int n = 0; n < peak; n++)
            if (pulse[n] < level) foot = n;
        require(foot >= 0, $sformatf("ctle code %0d: the pulse has no foot before its peak", code));
        ts_position = real'(foot) + (level - pulse[foot]) / (pulse[foot + 1] - pulse[foot]) + real'(FINE);
        require(ts_position + real'(POST * FINE + 3) < real'(pulse.size()),
                $sformatf("ctle code %0d: ts at %g s leaves too little of the pulse for its taps", code,
                          time_at(ts_position)));

        // ISI beyond the window is lost, so a pulse still ringing there is refused
        tail[code] = 0.0;
        for (int n = pulse.size() - 8 * FINE; n < pulse.size(); n++)
            if (pulse[n] > tail[code] || -pulse[n] > tail[code]) tail[code] = pulse[n] > 0 ? pulse[n] : -pulse[n];
        require(tail[code] < 0.01 * highest,
                $sformatf("ctle code %0d: the pulse is still %g of its peak %0d UI after its start", code,
                          tail[code] / highest, SPAN));

        sampling_time[code] = time_at(ts_position);
        peak_time[code]     = time_at(peak);
        for (int k = -PRE; k <= POST; k++) begin
            position = ts_position + real'(k * FINE);
            if (position < 1.0) begin
                tap[code][k + PRE]   = 0.0;
                slope[code][k + PRE] = 0.0;
            end else begin
                tap[code][k + PRE]   = value_at(position);
                slope[code][k + PRE] = slope_at(position);
            end
        end
        ready[code] = 1;
    endfunction

    function automatic void select(input int code);
        if (code < 0 || code >= CODES) $fatal(1, "model: ctle code %0d outside 0..31", code);
        if (!ready[code]) compute(code);
    endfunction

    // -------------------------------------------------------------------------
    // Waveform of the repeated pattern, 16 samples per UI by default
    // -------------------------------------------------------------------------
    localparam int WARMUP = 256;    // UI sent ahead of time zero, for the LF shelf and slow poles

    // Sent level at TX time t, and its mean over one step, with symbol n of
    // the repeated pattern starting at n UI.
    function automatic int wrap(input longint n, input int size);
        return int'(((n % size) + size) % size);
    endfunction

    function automatic real sent_level(input real pattern [], input real t, input real width);
        real    ramp, value, change;
        longint last;
        ramp  = tx_edge / 0.6;
        last  = longint'($floor((t - ramp / 2) / ui));
        value = pattern[wrap(last, pattern.size())];
        for (longint n = last + 1; n <= last + 2; n++) begin
            change = pattern[wrap(n, pattern.size())] - pattern[wrap(n - 1, pattern.size())];
            if (width > 0) value += change * (rise_integral(t + width - n * ui) - rise_integral(t - n * ui)) / width;
            else           value += change * rise(t - n * ui);
        end
        return value;
    endfunction

    function automatic void write_wave(input int code, input real pattern [], input int symbols, input int per_ui,
                                       input string path);
        real    coarse = ui / per_ui;
        real    drive_sample [], drive_mean [], channel_out [], channel_out_mean [], wave [];
        longint start = -longint'(WARMUP) * per_ui;
        int     file;
        require(loaded, "parameters not loaded");
        if (code < 0 || code >= CODES) $fatal(1, "model: ctle code %0d outside 0..31", code);

        drive_sample = new[(WARMUP + symbols) * per_ui + 1];
        drive_mean   = new[drive_sample.size()];
        foreach (drive_sample[n]) begin
            drive_sample[n] = 2.0 * tx_swing * sent_level(pattern, real'(start + n) * coarse - chan_delay, 0.0);
            drive_mean[n]   = 2.0 * tx_swing * sent_level(pattern, real'(start + n) * coarse - chan_delay, coarse);
        end
        u_channel.filter(coarse, drive_sample, drive_mean, channel_out);
        lti_sections::step_means(channel_out, channel_out_mean);
        u_ctle.filter(code, coarse, channel_out, channel_out_mean, wave);

        file = $fopen(path, "w");
        require(file != 0, $sformatf("cannot write %s", path));
        $fdisplay(file, "# corner %s", corner);
        $fdisplay(file, "# ctle %0d", code);
        for (int n = WARMUP * per_ui; n < wave.size(); n++) begin
            require(finite(wave[n]), $sformatf("ctle code %0d: waveform not finite", code));
            $fdisplay(file, "%.9e %.12e", real'(start + n) * coarse, wave[n]);
        end
        $fclose(file);
    endfunction

    // -------------------------------------------------------------------------
    // Pulse file
    // -------------------------------------------------------------------------
    function automatic void write(input int code, input string path);
        int file;
        compute(code);
        file = $fopen(path, "w");
        require(file != 0, $sformatf("cannot write %s", path));
        $fdisplay(file, "# corner %s", corner);
        $fdisplay(file, "# ctle %0d", code);
        $fdisplay(file, "# ts %.9e", sampling_time[code]);
        $fdisplay(file, "# peak_time %.9e", peak_time[code]);
        $fdisplay(file, "# peak %.12e", peak_value());
        $fdisplay(file, "# tail %.12e", tail[code]);
        for (int k = -PRE; k <= POST; k++) $fdisplay(file, "# tap %0d %.12e", k, tap[code][k + PRE]);
        foreach (pulse[n]) $fdisplay(file, "%.9e %.12e", time_at(n), pulse[n]);
        $fclose(file);
    endfunction

    function automatic real peak_value();
        real highest = pulse[0];
        foreach (pulse[n]) if (pulse[n] > highest) highest = pulse[n];
        return highest;
    endfunction

endmodule
