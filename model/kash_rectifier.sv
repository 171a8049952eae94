// Real-number model of the Kash rectifier core: DC vout and vmid against link amplitude and load.
// We step each cell through one link period with lo and hi held and its inputs on their coupling
// capacitors, using the device currents of doc/drain_current.rst, and tabulate the charge it passes
// up against its own voltage. Cell 2 must pass the load's charge and cell 1 that charge plus the
// vmid junctions', which gives a DC balance. From there we step both cells together with vmid and
// vout on their own capacitors until the period means settle, because their ripple moves the output
// by up to a third. The tables are rebuilt only when the amplitude changes.
`timescale 1ns/1ps

module kash_rectifier (
    input  real amplitude_v,
    input  real load_ohm,
    output real vout_v,
    output real vmid_v
);

    localparam integer STEPS = 64;
    localparam integer MAX_POINTS = 64;
    localparam integer MAX_JUNCTIONS = 8;
    parameter integer WARM_PERIODS = 2;
    localparam integer COLD_PERIODS = 12;
    parameter integer POINTS_PER_AMPLITUDE = 14;
    parameter real LOAD_CAPACITANCE = 40e-12;
    parameter integer MAX_PERIODS = 400;
    parameter real SETTLED_V = 1e-5;
    localparam real PI = 3.14159265358979;

    // A load at or above this is open. Zero and below are refused, because a
    // short reads 0 V and a negative resistance means nothing.
    localparam real OPEN_LOAD_OHM = 1.0e30;
    localparam integer SETTINGS = 34;

    // parameters, from the file
    real thermal, link_frequency, source_resistance;
    real p_specific, p_onset, p_slope, p_slope_voltage, p_sigma, p_dibl_voltage;
    real p_junction, p_junction_n, p_conductance, p_input_junction;
    real n_specific, n_threshold, n_gate_slope, n_sigma, n_junction, n_junction_n, n_conductance;
    real coupling [0:1][0:1];
    real parasitic [0:1][0:1];
    real vmid_capacitance, vout_capacitance;
    integer ripple_periods;
    real compared_amplitude_low, compared_amplitude_high, compared_load_low, compared_load_high;
    integer junction_count;
    integer junction_anode [0:MAX_JUNCTIONS-1];
    integer junction_cathode [0:MAX_JUNCTIONS-1];
    real junction_current [0:MAX_JUNCTIONS-1];
    real junction_n [0:MAX_JUNCTIONS-1];
    real junction_conductance [0:MAX_JUNCTIONS-1];
    reg loaded = 0;
    integer load_errors;
    string parameter_path;

    // charge tables, one for each cell
    real table_voltage [0:MAX_POINTS-1];
    real table_charge [0:1][0:MAX_POINTS-1];
    integer table_points;
    real table_amplitude = -1.0;

    // Parameter file

    task automatic set_parameter(input string name, input real value);
        if (name == "thermal_voltage") thermal = value;
        else if (name == "link_frequency") link_frequency = value;
        else if (name == "source_resistance") source_resistance = value;
        else if (name == "pmos_specific_current") p_specific = value;
        else if (name == "pmos_onset_voltage") p_onset = value;
        else if (name == "pmos_slope") p_slope = value;
        else if (name == "pmos_slope_voltage") p_slope_voltage = value;
        else if (name == "pmos_sigma") p_sigma = value;
        else if (name == "pmos_dibl_voltage") p_dibl_voltage = value;
        else if (name == "pmos_junction_current") p_junction = value;
        else if (name == "pmos_junction_n") p_junction_n = value;
        else if (name == "pmos_junction_conductance") p_conductance = value;
        else if (name == "pmos_input_junction_current") p_input_junction = value;
        else if (name == "nmos_specific_current") n_specific = value;
        else if (name == "nmos_threshold") n_threshold = value;
        else if (name == "nmos_gate_slope") n_gate_slope = value;
        else if (name == "nmos_sigma") n_sigma = value;
        else if (name == "nmos_junction_current") n_junction = value;
        else if (name == "nmos_junction_n") n_junction_n = value;
        else if (name == "nmos_junction_conductance") n_conductance = value;
        else if (name == "cell1_p_coupling") coupling[0][0] = value;
        else if (name == "cell1_n_coupling") coupling[0][1] = value;
        else if (name == "cell2_p_coupling") coupling[1][0] = value;
        else if (name == "cell2_n_coupling") coupling[1][1] = value;
        else if (name == "cell1_p_parasitic") parasitic[0][0] = value;
        else if (name == "cell1_n_parasitic") parasitic[0][1] = value;
        else if (name == "cell2_p_parasitic") parasitic[1][0] = value;
        else if (name == "cell2_n_parasitic") parasitic[1][1] = value;
        else if (name == "vmid_capacitance") vmid_capacitance = value;
        else if (name == "vout_capacitance") vout_capacitance = value;
        else if (name == "compared_amplitude_low") compared_amplitude_low = value;
        else if (name == "compared_amplitude_high") compared_amplitude_high = value;
        else if (name == "compared_load_low") compared_load_low = value;
        else if (name == "compared_load_high") compared_load_high = value;
        else begin
            $display("kash_rectifier: unknown parameter %s in %s", name, parameter_path);
            load_errors = load_errors + 1;
        end
    endtask

    // Junctions join vss, vmid and vout (0 to 2), or vss to a cell input (3 cell1_p,
    // 4 cell1_n, 5 cell2_p, 6 cell2_n)
    function automatic bit junction_nodes(input real anode, input real cathode);
        junction_nodes = anode >= 0.0 && anode <= 2.0 && cathode >= 0.0 && cathode <= 6.0
                      && anode == $rtoi(anode) && cathode == $rtoi(cathode)
                      && (cathode <= 2.0 || anode == 0.0);
    endfunction

    task automatic load_parameters;
        integer file, count, settings;
        reg [8*256-1:0] line;
        string name;
        real value, cathode, saturation, ideality, conductance;
        string rest;
        if (!$value$plusargs("kash_params=%s", parameter_path))
            parameter_path = "model/kash_params_tt.txt";
        file = $fopen(parameter_path, "r");
        if (file == 0) begin
            $display("kash_rectifier: FATAL no parameter file at %s", parameter_path);
            $fatal(1);
        end
        load_errors = 0;
        settings = 0;
        junction_count = 0;
        thermal = 0.0;
        while (!$feof(file)) begin
            count = $fgets(line, file);
            if (count > 0) begin
                count = $sscanf(line, "%s", name);
                if (count < 1 || name[0] == "#")
                    count = 0;
                else if (name == "junction") begin
                    count = $sscanf(line, "%s %f %f %f %f %f%s", name, value, cathode, saturation, ideality,
                                    conductance, rest);
                    if (count != 6 || junction_count == MAX_JUNCTIONS || !junction_nodes(value, cathode)) begin
                        $display("kash_rectifier: unreadable line in %s: %0s", parameter_path, line);
                        load_errors = load_errors + 1;
                    end else begin
                        junction_anode[junction_count] = $rtoi(value);
                        junction_cathode[junction_count] = $rtoi(cathode);
                        junction_current[junction_count] = saturation;
                        junction_n[junction_count] = ideality;
                        junction_conductance[junction_count] = conductance;
                        junction_count = junction_count + 1;
                    end
                end else if ($sscanf(line, "%s %f%s", name, value, rest) == 2) begin
                    set_parameter(name, value);
                    settings = settings + 1;
                end else begin
                    $display("kash_rectifier: unreadable line in %s: %0s", parameter_path, line);
                    load_errors = load_errors + 1;
                end
            end
        end
        $fclose(file);
        if (load_errors != 0 || settings != SETTINGS || thermal <= 0.0) begin
            $display("kash_rectifier: FATAL parameter file %s is incomplete or garbled", parameter_path);
            $fatal(1);
        end
        loaded = 1;
    endtask

    // Device currents

    function automatic real softplus(input real x);
        if (x > 40.0) softplus = x;
        else if (x < -40.0) softplus = $exp(x);
        else softplus = $ln(1.0 + $exp(x));
    endfunction

    function automatic real logistic(input real x);
        if (x < -40.0) logistic = $exp(x);
        else logistic = 1.0 / (1.0 + $exp(-x));
    endfunction

    // EKV interpolation ln^2(1 + e^(x/2)) and its slope
    real interpolation_slope;
    function automatic real interpolation(input real x);
        real root;
        root = softplus(x / 2.0);
        interpolation_slope = root * logistic(x / 2.0);
        interpolation = root * root;
    endfunction

    function automatic real limited_exp(input real x);
        limited_exp = $exp(x > 80.0 ? 80.0 : x);
    endfunction

    // junction current in its forward bias, and its slope
    real diode_slope;
    function automatic real diode(input real bias, input real saturation, input real ideality,
                                  input real conductance);
        real growth;
        growth = limited_exp(bias / (ideality * thermal));
        diode_slope = saturation * growth / (ideality * thermal) + conductance;
        diode = saturation * (growth - 1.0) + conductance * bias;
    endfunction

    // PMOS terminal bias through its growing slope factor
    real pinch_slope;
    function automatic real pinch(input real bias);
        real clipped;
        if (p_slope_voltage <= 0.0) begin
            pinch_slope = 1.0 / p_slope;
            pinch = bias / p_slope;
        end else begin
            clipped = bias < -0.9 * p_slope_voltage ? -0.9 * p_slope_voltage : bias;
            pinch_slope = 1.0 / (p_slope * (1.0 + clipped / p_slope_voltage));
            pinch = p_slope_voltage * $ln(1.0 + clipped / p_slope_voltage) / p_slope;
        end
    endfunction

    // PMOS channel from input to hi, both from the well, and its slope in the input
    real channel_slope;
    function automatic real pmos_channel(input real v_input, input real v_hi);
        real drop, lowering, lowering_slope, input_term, hi_term, input_slope, input_pinch;
        drop = v_input - v_hi;
        if (p_dibl_voltage <= 0.0) begin
            lowering = p_sigma * (drop < 0.0 ? -drop : drop);
            lowering_slope = drop < 0.0 ? -p_sigma : p_sigma;
        end else begin
            lowering_slope = p_sigma * $exp(-(drop < 0.0 ? -drop : drop) / p_dibl_voltage);
            lowering = p_sigma * p_dibl_voltage - p_dibl_voltage * lowering_slope;
            if (drop < 0.0) lowering_slope = -lowering_slope;
        end
        input_pinch = pinch(v_input);
        input_term = interpolation((input_pinch - p_onset + lowering) / thermal);
        input_slope = interpolation_slope * (pinch_slope + lowering_slope);
        hi_term = interpolation((pinch(v_hi) - p_onset + lowering) / thermal);
        channel_slope = p_specific * (input_slope - interpolation_slope * lowering_slope) / thermal;
        pmos_channel = p_specific * (input_term - hi_term);
    endfunction

    // NMOS current from lo into its drain, both from lo, and its slope in the drain
    real clamp_slope;
    function automatic real nmos_clamp(input real v_gate, input real v_input);
        real drive, lowering, sign, source_term, source_slope, drain_term, junction;
        drive = (v_gate - n_threshold) / n_gate_slope;
        sign = v_input < 0.0 ? -1.0 : 1.0;
        lowering = n_sigma * sign * v_input;
        source_term = interpolation((drive - v_input + lowering) / thermal);
        source_slope = interpolation_slope * (n_sigma * sign - 1.0);
        drain_term = interpolation((drive + lowering) / thermal);
        junction = diode(-v_input, n_junction, n_junction_n, n_conductance);
        clamp_slope = n_specific * (source_slope - interpolation_slope * n_sigma * sign) / thermal - diode_slope;
        nmos_clamp = n_specific * (source_term - drain_term) + junction;
    endfunction

    // Current from the substrate into a cell input through the n-well junctions on it, and its
    // slope. Cell 2's wells sit about vmid above the substrate, and we take vmid as cell 2's own
    // voltage, since the two cells share vout about equally.
    real substrate_bias, substrate_slope;
    function automatic real substrate_current(input integer node, input real own);
        integer index;
        substrate_current = 0.0;
        substrate_slope = 0.0;
        for (index = 0; index < junction_count; index = index + 1) begin
            if (junction_cathode[index] == node) begin
                substrate_current = substrate_current + diode(substrate_bias - own, junction_current[index],
                                                              junction_n[index], junction_conductance[index]);
                substrate_slope = substrate_slope + diode_slope;
            end
        end
    endfunction

    // One cell input: the current it sends into the devices, with its slope, and what of it reaches
    // hi and leaves lo. The other input is the gate and well of this side's devices, and this
    // input is the well of the other side's PMOS. Voltages are from lo.
    real node_slope, node_to_hi, node_from_lo, node_from_substrate;
    function automatic real node_current(input integer node, input real own, input real other, input real hi);
        real channel, slope, input_junction, clamp, other_hi_junction, other_input_junction, substrate;
        substrate = substrate_current(node, own);
        node_from_substrate = substrate;
        channel = pmos_channel(own - other, hi - other);
        slope = channel_slope;
        input_junction = diode(own - other, p_input_junction, p_junction_n, p_conductance);
        slope = slope + diode_slope;
        clamp = nmos_clamp(other, own);
        slope = slope - clamp_slope;
        other_hi_junction = diode(hi - own, p_junction, p_junction_n, p_conductance);
        slope = slope + diode_slope;
        other_input_junction = diode(other - own, p_input_junction, p_junction_n, p_conductance);
        slope = slope + diode_slope;
        node_slope = slope + substrate_slope;
        node_to_hi = channel - diode(hi - other, p_junction, p_junction_n, p_conductance);
        node_from_lo = clamp + substrate;
        node_current = channel + input_junction - clamp - other_hi_junction - other_input_junction - substrate;
    endfunction

    // One link period

    // Inputs carry over from one period to the next, so a cell starts near its steady state.
    real state_p [0:1];
    real state_n [0:1];
    real charge_to_hi, charge_from_lo;

    task automatic link_period(input integer stage, input real amplitude, input real hi);
        real period, step, phase, drive, total_p, total_n, cap_p, cap_n;
        real x_p, x_n, start_p, start_n, link_p, link_n, last_link_p, last_link_n;
        real out_p, out_n, last_out_p, last_out_n, residual;
        real hi_p, hi_n, lo_p, lo_n, last_hi, last_lo;
        integer k, sweep;
        period = 1.0 / link_frequency;
        step = period / STEPS;
        cap_p = coupling[stage][0];
        cap_n = coupling[stage][1];
        total_p = cap_p + parasitic[stage][0];
        total_n = cap_n + parasitic[stage][1];
        x_p = state_p[stage];
        x_n = state_n[stage];
        substrate_bias = stage == 0 ? 0.0 : -hi;

        last_out_p = node_current(3 + 2 * stage, x_p, x_n, hi);
        hi_p = node_to_hi;
        lo_p = node_from_lo;
        last_out_n = node_current(4 + 2 * stage, x_n, x_p, hi);
        last_hi = hi_p + node_to_hi;
        last_lo = lo_p + node_from_lo;
        last_link_p = -2.0 * source_resistance * last_out_p;
        last_link_n = -2.0 * source_resistance * last_out_n;
        charge_to_hi = 0.0;
        charge_from_lo = 0.0;

        // Trapezoidal steps. Both cells draw about the same current through the source
        // resistance, so each sees twice its own drop there. The drop is taken at the step's
        // own current, because at a few hundred mV the devices conduct enough that a drop
        // from the step before rings and then diverges.
        for (k = 1; k <= STEPS; k = k + 1) begin
            phase = 2.0 * PI * k / STEPS;
            drive = amplitude * $sin(phase);
            start_p = x_p;
            start_n = x_n;
            for (sweep = 0; sweep < 2; sweep = sweep + 1) begin
                out_p = node_current(3 + 2 * stage, x_p, x_n, hi);
                hi_p = node_to_hi;
                lo_p = node_from_lo;
                link_p = drive - 2.0 * source_resistance * out_p;
                residual = total_p * (x_p - start_p) - cap_p * (link_p - last_link_p)
                         + 0.5 * step * (out_p + last_out_p);
                x_p = x_p - residual / (total_p + (0.5 * step + 2.0 * source_resistance * cap_p) * node_slope);
                out_n = node_current(4 + 2 * stage, x_n, x_p, hi);
                hi_n = node_to_hi;
                lo_n = node_from_lo;
                link_n = -drive - 2.0 * source_resistance * out_n;
                residual = total_n * (x_n - start_n) - cap_n * (link_n - last_link_n)
                         + 0.5 * step * (out_n + last_out_n);
                x_n = x_n - residual / (total_n + (0.5 * step + 2.0 * source_resistance * cap_n) * node_slope);
            end
            charge_to_hi = charge_to_hi + 0.5 * step * (hi_p + hi_n + last_hi);
            charge_from_lo = charge_from_lo + 0.5 * step * (lo_p + lo_n + last_lo);
            last_hi = hi_p + hi_n;
            last_lo = lo_p + lo_n;
            last_out_p = out_p;
            last_out_n = out_n;
            last_link_p = link_p;
            last_link_n = link_n;
        end
        state_p[stage] = x_p;
        state_n[stage] = x_n;
    endtask

    // Charge tables

    function automatic integer same_cells(input integer dummy);
        integer index;
        same_cells = coupling[0][0] == coupling[1][0] && coupling[0][1] == coupling[1][1]
                  && parasitic[0][0] == parasitic[1][0] && parasitic[0][1] == parasitic[1][1];
        for (index = 0; index < junction_count; index = index + 1)
            if (junction_cathode[index] > 2) same_cells = 0;
    endfunction

    task automatic build_tables(input real amplitude);
        integer stage, point, periods, stages;
        real spacing, charge;
        spacing = amplitude / POINTS_PER_AMPLITUDE;
        stages = same_cells(0) ? 1 : 2;
        table_points = 0;
        for (stage = 0; stage < 2; stage = stage + 1) begin
            state_p[stage] = 0.0;
            state_n[stage] = 0.0;
        end
        for (point = 0; point < MAX_POINTS; point = point + 1) begin
            table_voltage[point] = point * spacing;
            for (stage = 0; stage < stages; stage = stage + 1) begin
                for (periods = 0; periods < (point == 0 ? COLD_PERIODS : WARM_PERIODS); periods = periods + 1)
                    link_period(stage, amplitude, table_voltage[point]);
                table_charge[stage][point] = 0.5 * (charge_to_hi + charge_from_lo);
            end
            if (stages == 1) table_charge[1][point] = table_charge[0][point];
            table_points = point + 1;
            if (table_charge[0][point] < 0.0 && table_charge[1][point] < 0.0) point = MAX_POINTS;
        end
        table_amplitude = amplitude;
    endtask

    // Voltage across a cell that passes the given charge a period, by linear interpolation.
    // At the last point the cell already passes less than its reverse charge, so that point
    // bounds it.
    function automatic real cell_voltage(input integer stage, input real charge);
        integer point;
        real fraction;
        cell_voltage = table_voltage[table_points - 1];
        if (charge >= table_charge[stage][0]) cell_voltage = 0.0;
        else begin
            for (point = 1; point < table_points; point = point + 1) begin
                if (charge >= table_charge[stage][point] && charge < table_charge[stage][point - 1]) begin
                    fraction = (table_charge[stage][point - 1] - charge)
                             / (table_charge[stage][point - 1] - table_charge[stage][point]);
                    cell_voltage = table_voltage[point - 1] + fraction * (table_voltage[point] - table_voltage[point - 1]);
                    point = table_points;
                end
            end
        end
    endfunction

    // Well junctions, current into a node (0 vss, 1 vmid, 2 vout)
    function automatic real junctions_into(input integer node, input real vmid, input real vout);
        integer index;
        real volts [0:2];
        real current;
        volts[0] = 0.0;
        volts[1] = vmid;
        volts[2] = vout;
        junctions_into = 0.0;
        for (index = 0; index < junction_count; index = index + 1) begin
            if (junction_cathode[index] <= 2) begin
                current = diode(volts[junction_anode[index]] - volts[junction_cathode[index]], junction_current[index],
                                junction_n[index], junction_conductance[index]);
                if (junction_cathode[index] == node) junctions_into = junctions_into + current;
                if (junction_anode[index] == node) junctions_into = junctions_into - current;
            end
        end
    endfunction

    // Balance

    // For a trial vout, cell 2 sets vmid from the load and vout junction charge, and cell 1
    // must then carry that charge and the vmid junctions' across vmid. The residual is the
    // voltage cell 1 needs less the vmid it was given.
    real trial_vmid;
    function automatic real balance(input real vout);
        real period, upper_charge, lower_charge;
        period = 1.0 / link_frequency;
        upper_charge = period * (load_current(vout) - junctions_into(2, trial_vmid, vout));
        trial_vmid = vout - cell_voltage(1, upper_charge);
        lower_charge = upper_charge - period * junctions_into(1, trial_vmid, vout);
        balance = cell_voltage(0, lower_charge) - trial_vmid;
    endfunction

    // Ripple

    // The tables hold lo and hi at DC, but vmid rides on Cmid alone and vout on the load's
    // capacitance, and the ripple moves the output by 7% at tt and by a third at ff_hot. So from
    // the table balance we step both cells together, with vmid and vout on their capacitors,
    // until the period means settle.
    real input_volts [0:3];
    real input_out [0:3];
    real input_slope [0:3];
    real input_hi [0:3];
    real input_lo [0:3];

    // One input's currents with vmid and vout given (inputs 0 cell1_p, 1 cell1_n, 2 cell2_p, 3 cell2_n)
    task automatic input_currents(input integer index, input real vmid, input real vout);
        real lo, hi;
        lo = index < 2 ? 0.0 : vmid;
        hi = index < 2 ? vmid : vout;
        substrate_bias = -lo;
        input_out[index] = node_current(3 + index, input_volts[index] - lo, input_volts[index ^ 1] - lo, hi - lo);
        input_slope[index] = node_slope;
        input_hi[index] = node_to_hi;
        // cell 2's substrate current comes from vss, not from vmid
        input_lo[index] = index < 2 ? node_from_lo : node_from_lo - node_from_substrate;
    endtask

    function automatic real load_current(input real vout);
        load_current = load_ohm >= OPEN_LOAD_OHM ? 0.0 : vout / load_ohm;
    endfunction

    // net currents into vmid and vout from the latest input currents
    function automatic real into_vmid(input real vmid, input real vout);
        into_vmid = input_hi[0] + input_hi[1] - input_lo[2] - input_lo[3] + junctions_into(1, vmid, vout);
    endfunction

    function automatic real into_vout(input real vmid, input real vout);
        into_vout = input_hi[2] + input_hi[3] - load_current(vout) + junctions_into(2, vmid, vout);
    endfunction

    real ripple_vmid, ripple_vout, mean_vmid, mean_vout;

    // Newton steps are held to 50 mV. A device far into conduction makes the first step
    // overshoot, and vmid and vout then run away within a period.
    function automatic real limited(input real change);
        limited = change > 0.05 ? 0.05 : change < -0.05 ? -0.05 : change;
    endfunction

    task automatic ripple_period(input real amplitude);
        real period, step, phase, drive, residual, delta;
        real link [0:1];
        real last_link [0:1];
        real last_out [0:3];
        real present_out [0:3];
        real start [0:3];
        real total [0:3];
        real cap [0:3];
        real start_mid, start_out, mid_now, out_now, last_mid, last_vout, mid_slope, out_slope;
        real cap_mid, cap_out, last_vmid_value, last_vout_value;
        integer k, sweep, index;
        period = 1.0 / link_frequency;
        step = period / STEPS;
        delta = 1e-4;
        cap_mid = vmid_capacitance;
        cap_out = vout_capacitance + LOAD_CAPACITANCE;
        for (index = 0; index < 4; index = index + 1) begin
            cap[index] = coupling[index / 2][index % 2];
            total[index] = cap[index] + parasitic[index / 2][index % 2];
            input_currents(index, ripple_vmid, ripple_vout);
            last_out[index] = input_out[index];
        end
        last_mid = into_vmid(ripple_vmid, ripple_vout);
        last_vout = into_vout(ripple_vmid, ripple_vout);
        last_link[0] = -source_resistance * (last_out[0] + last_out[2]);
        last_link[1] = -source_resistance * (last_out[1] + last_out[3]);
        last_vmid_value = ripple_vmid;
        last_vout_value = ripple_vout;
        mean_vmid = 0.0;
        mean_vout = 0.0;

        for (k = 1; k <= STEPS; k = k + 1) begin
            phase = 2.0 * PI * k / STEPS;
            drive = amplitude * $sin(phase);
            for (index = 0; index < 4; index = index + 1) begin
                start[index] = input_volts[index];
                present_out[index] = last_out[index];
            end
            start_mid = ripple_vmid;
            start_out = ripple_vout;

            // Gauss-Seidel passes, each input and then vmid and vout by its own Newton step
            for (sweep = 0; sweep < 2; sweep = sweep + 1) begin
                // Each link pin drops across the source resistance by the current of both cells'
                // inputs on it (inputs 0 and 2 on rf_p, 1 and 3 on rf_n), taken in this step.
                for (index = 0; index < 4; index = index + 1) begin
                    input_currents(index, ripple_vmid, ripple_vout);
                    present_out[index] = input_out[index];
                    link[index % 2] = (index % 2 == 0 ? drive : -drive)
                                    - source_resistance * (present_out[index] + present_out[index ^ 2]);
                    residual = total[index] * (input_volts[index] - start[index])
                             - cap[index] * (link[index % 2] - last_link[index % 2])
                             + 0.5 * step * (input_out[index] + last_out[index]);
                    input_volts[index] = input_volts[index] - limited(residual
                        / (total[index] + (0.5 * step + source_resistance * cap[index]) * input_slope[index]));
                end
                // the slopes of the node currents are taken once a step, on the first pass
                if (sweep == 0) begin
                    for (index = 0; index < 4; index = index + 1) input_currents(index, ripple_vmid + delta, ripple_vout);
                    mid_slope = into_vmid(ripple_vmid + delta, ripple_vout);
                end
                for (index = 0; index < 4; index = index + 1) input_currents(index, ripple_vmid, ripple_vout);
                mid_now = into_vmid(ripple_vmid, ripple_vout);
                if (sweep == 0) mid_slope = (mid_slope - mid_now) / delta;
                residual = cap_mid * (ripple_vmid - start_mid) - 0.5 * step * (mid_now + last_mid);
                ripple_vmid = ripple_vmid - limited(residual / (cap_mid - 0.5 * step * mid_slope));
                if (sweep == 0) begin
                    for (index = 2; index < 4; index = index + 1) input_currents(index, ripple_vmid, ripple_vout + delta);
                    out_slope = into_vout(ripple_vmid, ripple_vout + delta);
                end
                for (index = 2; index < 4; index = index + 1) input_currents(index, ripple_vmid, ripple_vout);
                out_now = into_vout(ripple_vmid, ripple_vout);
                if (sweep == 0) out_slope = (out_slope - out_now) / delta;
                residual = cap_out * (ripple_vout - start_out) - 0.5 * step * (out_now + last_vout);
                ripple_vout = ripple_vout - limited(residual / (cap_out - 0.5 * step * out_slope));
            end

            for (index = 0; index < 4; index = index + 1) begin
                input_currents(index, ripple_vmid, ripple_vout);
                last_out[index] = input_out[index];
            end
            last_mid = into_vmid(ripple_vmid, ripple_vout);
            last_vout = into_vout(ripple_vmid, ripple_vout);
            last_link[0] = link[0];
            last_link[1] = link[1];
            mean_vmid = mean_vmid + 0.5 * (ripple_vmid + last_vmid_value) / STEPS;
            mean_vout = mean_vout + 0.5 * (ripple_vout + last_vout_value) / STEPS;
            last_vmid_value = ripple_vmid;
            last_vout_value = ripple_vout;
        end
    endtask

    // Inputs start from the tables' own periods at the balance, vmid and vout at their DC values
    // Inputs start from the tables' own periods at the balance, vmid and vout at their DC values.
    // The period means close in geometrically, so every third period we jump them by the sum of
    // the changes still to come, which cuts the periods a load needs by about three.
    task automatic ripple_solve(input real amplitude, input real vmid, input real vout);
        real change_mid [0:1];
        real change_out [0:1];
        real previous_vmid, previous_vout, ratio_mid, ratio_out, jump_mid, jump_out;
        integer periods, stage, settled;
        for (stage = 0; stage < 2; stage = stage + 1)
            repeat (WARM_PERIODS) link_period(stage, amplitude, stage == 0 ? vmid : vout - vmid);
        input_volts[0] = state_p[0];
        input_volts[1] = state_n[0];
        input_volts[2] = vmid + state_p[1];
        input_volts[3] = vmid + state_n[1];
        ripple_vmid = vmid;
        ripple_vout = vout;
        previous_vmid = vmid;
        previous_vout = vout;
        settled = 0;
        for (periods = 1; periods <= MAX_PERIODS && !settled; periods = periods + 1) begin
            ripple_period(amplitude);
            change_mid[0] = change_mid[1];
            change_out[0] = change_out[1];
            change_mid[1] = mean_vmid - previous_vmid;
            change_out[1] = mean_vout - previous_vout;
            previous_vmid = mean_vmid;
            previous_vout = mean_vout;
            settled = periods >= 3 && change_mid[1] ** 2 < SETTLED_V ** 2 && change_out[1] ** 2 < SETTLED_V ** 2;
            if (!settled && periods >= 3 && periods % 3 == 0) begin
                ratio_mid = change_mid[1] / change_mid[0];
                ratio_out = change_out[1] / change_out[0];
                if (ratio_mid > 0.0 && ratio_mid < 0.95 && ratio_out > 0.0 && ratio_out < 0.95) begin
                    jump_mid = change_mid[1] * ratio_mid / (1.0 - ratio_mid);
                    jump_out = change_out[1] * ratio_out / (1.0 - ratio_out);
                    ripple_vmid = ripple_vmid + jump_mid;
                    ripple_vout = ripple_vout + jump_out;
                    input_volts[2] = input_volts[2] + jump_mid;
                    input_volts[3] = input_volts[3] + jump_mid;
                    previous_vmid = previous_vmid + jump_mid;
                    previous_vout = previous_vout + jump_out;
                end
            end
        end
        ripple_periods = periods - 1;
        if (!settled)
            $warning("kash_rectifier: vout had not settled after %0d periods", MAX_PERIODS);
    endtask

    // Out of range

    // The link is symmetric, so a negative amplitude is the same link with its terminals swapped
    function automatic real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    task automatic check_range(input real amplitude);
        // a part in a million of slack, so that 0.1 + 8 * 0.025 still counts as 0.3
        if (amplitude != 0.0 && (amplitude < compared_amplitude_low * (1.0 - 1e-6)
                                 || amplitude > compared_amplitude_high * (1.0 + 1e-6)))
            $warning("kash_rectifier: amplitude %g V is outside %g to %g V, where the model was compared with the transistors",
                     amplitude, compared_amplitude_low, compared_amplitude_high);
        if (load_ohm < OPEN_LOAD_OHM && (load_ohm < compared_load_low * (1.0 - 1e-6)
                                         || load_ohm > compared_load_high * (1.0 + 1e-6)))
            $warning("kash_rectifier: load %g Ohm is outside %g to %g Ohm, where the model was compared with the transistors",
                     load_ohm, compared_load_low, compared_load_high);
    endtask

    // Solved points, so that a testbench stepping back and forth between a few loads solves each once
    localparam integer CACHE = 16;
    real cached_amplitude [0:CACHE-1];
    real cached_load [0:CACHE-1];
    real cached_vout [0:CACHE-1];
    real cached_vmid [0:CACHE-1];
    integer cached = 0;

    function automatic integer cache_index(input real amplitude, input real load);
        integer index;
        cache_index = -1;
        for (index = 0; index < CACHE && index < cached; index = index + 1)
            if (cached_amplitude[index] == amplitude && cached_load[index] == load) cache_index = index;
    endfunction

    // Balance search

    task automatic find_outputs;
        real low, high, middle, amplitude;
        integer k, index;
        if (!loaded) load_parameters;
        amplitude = magnitude(amplitude_v);
        if (load_ohm <= 0.0) begin
            $error("kash_rectifier: load %g Ohm is not a resistance; use %g Ohm or more for an open load",
                   load_ohm, OPEN_LOAD_OHM);
            vout_v = 0.0;
            vmid_v = 0.0;
        end else if (amplitude == 0.0) begin
            vout_v = 0.0;
            vmid_v = 0.0;
        end else if (cache_index(amplitude, load_ohm) >= 0) begin
            index = cache_index(amplitude, load_ohm);
            vout_v = cached_vout[index];
            vmid_v = cached_vmid[index];
        end else begin
            check_range(amplitude);
            if (amplitude != table_amplitude) build_tables(amplitude);
            low = 0.0;
            high = 2.0 * table_voltage[table_points - 1];
            trial_vmid = 0.0;
            for (k = 0; k < 60; k = k + 1) begin
                middle = 0.5 * (low + high);
                if (balance(middle) > 0.0) low = middle;
                else high = middle;
            end
            ripple_solve(amplitude, trial_vmid, 0.5 * (low + high));
            vout_v = mean_vout;
            vmid_v = mean_vmid;
            // NaN is the only value not equal to itself
            if (vout_v != vout_v || vmid_v != vmid_v)
                $error("kash_rectifier: no solution at %g V and %g Ohm", amplitude, load_ohm);
            index = cached % CACHE;
            cached_amplitude[index] = amplitude;
            cached_load[index] = load_ohm;
            cached_vout[index] = vout_v;
            cached_vmid[index] = vmid_v;
            cached = cached + 1;
        end
    endtask

    // Solve at time zero whatever way the inputs got their values, then on every change. The
    // solve waits for the end of the time step, so inputs set one after another at the same
    // time are solved once, together.
    always begin
        #0 find_outputs;
        @(amplitude_v or load_ohm);
    end

endmodule
