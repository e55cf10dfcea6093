// Exciter real-number model
//
// Defaults are the typical figures, 27 C and 1.2 V on the schematic. The
// model leaves out the reversal transients at the 10 uV level (charge
// injection and clock feedthrough) and supply ripple, and its supply term
// is a DC slope only.

`timescale 1ns / 1ps

module exc_model #(
    // Reference current, bare core at tt (design notes, reference core, start-up and loop)
    parameter real IR0 = 119.7e-9,
    parameter real TEMP_LINEAR = 4.753e-5,
    parameter real TEMP_SQUARE = -5.100e-6,

    // Slope of the bare core from a DC sweep, 1.026 to 1.14 V at slow
    parameter real SUPPLY_SLOPE = 0.0132,

    // Each polarity's gain over the ideal unit ratio, from the settled
    // sensor voltages of the excite bench at tt with code 12
    parameter real SOURCE_GAIN = 0.98855,
    parameter real SINK_GAIN = 0.98678,

    // Bridge switch resistance, the bound set by the 30 mV headroom budget
    parameter real SWITCH_RESISTANCE = 30e3,

    parameter real SENSOR_RESISTANCE = 10e3,
    parameter real SENSOR_CAPACITANCE = 10e-12,
    parameter real STEP_NS = 10.0
) (
    input  real        temperature,
    input  real        supply,
    input  logic [4:0] trim,
    input  logic       src_exc,
    input  logic       src_dump,
    input  logic       snk_exc,
    input  logic       snk_dump,
    output real        reference_current,
    output real        source_current,
    output real        sink_current,
    output real        sensor_current,
    output real        sensor_voltage
);

    // Mirror units: 8 input units, 56 fixed and TRIM of the 31 trim units
    localparam real INPUT_UNITS = 8.0;
    localparam real FIXED_UNITS = 56.0;

    real mirror_ratio;
    real source_set;
    real sink_set;
    real exc_source;
    real exc_sink;
    real conductance;
    real settled;
    real time_constant;

    // Reference against temperature and supply
    assign reference_current = IR0
        * (1.0 + TEMP_LINEAR * (temperature - 27.0) + TEMP_SQUARE * (temperature - 27.0) ** 2)
        * (1.0 + SUPPLY_SLOPE * (supply - 1.2));

    // Trim transfer and each polarity's mirror
    assign mirror_ratio = (FIXED_UNITS + real'(trim)) / INPUT_UNITS;
    assign source_set = reference_current * mirror_ratio * SOURCE_GAIN;
    assign sink_set = reference_current * mirror_ratio * SINK_GAIN;

    // A mirror with both switches open stops conducting
    assign source_current = (src_exc || src_dump) ? source_set : 0.0;
    assign sink_current = (snk_exc || snk_dump) ? sink_set : 0.0;

    // Bridge seen from EXC: a current into EXC and a conductance to COM.
    // With both switches of a mirror closed its current splits between EXC
    // and COM through two switch resistances, which also tie EXC to COM.
    assign exc_source = !src_exc ? 0.0 : src_dump ? source_set / 2.0 : source_set;
    assign exc_sink = !snk_exc ? 0.0 : snk_dump ? sink_set / 2.0 : sink_set;
    assign conductance = 1.0 / SENSOR_RESISTANCE
        + ((src_exc && src_dump) ? 1.0 / (2.0 * SWITCH_RESISTANCE) : 0.0)
        + ((snk_exc && snk_dump) ? 1.0 / (2.0 * SWITCH_RESISTANCE) : 0.0);
    assign settled = (exc_source - exc_sink) / conductance;
    assign time_constant = SENSOR_CAPACITANCE / conductance;

    // Step the sensor's RC exactly over a fixed step, the bridge held
    // constant within it, since Icarus has no continuous time
    initial sensor_voltage = 0.0;
    always #(STEP_NS) begin
        sensor_voltage = settled + (sensor_voltage - settled) * $exp(-STEP_NS * 1e-9 / time_constant);
    end

    // Current into the sensor, resistor and capacitor together
    assign sensor_current = exc_source - exc_sink - (conductance - 1.0 / SENSOR_RESISTANCE) * sensor_voltage;

endmodule
