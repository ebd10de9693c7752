// Bandgap and ring VCO behavioural model

`include "disciplines.vams"
`include "constants.vams"

module bandgap_vco(VDD, VSS, VREF, CLK);
    inout VDD, VSS, VREF, CLK;
    electrical VDD, VSS, VREF, CLK, phase;

    // corner of the fitted tables, 0 for tt, 1 for ss and 2 for ff
    parameter integer corner = 0 from [0:2];

    // 10 to 90 % time of each CLK edge
    parameter real edge_time = 5e-9 from (0:inf);

    real temperature_step, supply_step, vref, frequency, supply_current, output_resistance;
    real vref_offset, vref_slope, vref_curve, vref_supply;
    real frequency_offset, frequency_slope, frequency_curve, frequency_supply;
    real current_offset, current_slope, current_curve, current_supply;
    real sharpness, level;

    analog begin
        // fitted coefficients of the chosen corner
        `include "bandgap_vco_coefficients.vams"

        // VREF, frequency and current from temperature and supply
        temperature_step = $temperature - (27.0 + `P_CELSIUS0);
        supply_step = V(VDD, VSS) - 1.8;
        vref = vref_offset + vref_slope * temperature_step
               + vref_curve * temperature_step * temperature_step + vref_supply * supply_step;
        frequency = frequency_offset + frequency_slope * temperature_step
                    + frequency_curve * temperature_step * temperature_step + frequency_supply * supply_step;
        supply_current = current_offset + current_slope * temperature_step
                         + current_curve * temperature_step * temperature_step + current_supply * supply_step;

        // VREF behind the block's output resistance, and the block's current from VDD
        I(VREF, VSS) <+ (V(VREF, VSS) - vref) / output_resistance;
        I(VDD, VSS) <+ supply_current;

        // Integrate the frequency into a phase in cycles, which rests at 0 in the operating point.
        // OpenVAF's analysis("static") read false in ngspice's operating point, which left the phase
        // node singular, so the rest is keyed to the time instead.
        if ($abstime <= 0)
            I(phase) <+ V(phase);
        else
            I(phase) <+ ddt(V(phase)) - frequency;

        // CLK a full-swing square wave whose edges rise from 10 to 90 % in edge_time
        sharpness = 0.3497 / (frequency * edge_time);
        level = 0.5 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
        V(CLK, VSS) <+ V(VDD, VSS) * level;
    end
endmodule
