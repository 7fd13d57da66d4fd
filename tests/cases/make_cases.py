"""Writes the trim script's test inputs in this folder. Run from the project root."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VREF = 1.2
RATIO = (3700 + np.arange(512)) / 4248
GAIN = 2.856 * 1.00995 ** np.arange(32)
BOW_TEMPS = np.arange(-20, 101, 10)


def bow(temps):
    """A parabola with its least-squares line removed, 0.4 C at the ends."""
    values = 0.4 * ((temps - 40) / 60) ** 2
    fit = np.polyfit(temps, values, 1)
    return values - np.polyval(fit, temps)


def sensor(ofs, gain_code, temps, gamma=1.0, curvature=False):
    """VOUT of a sensor trimmed exactly by offset code 300 and gain code 20."""
    gain = gamma * GAIN[gain_code]
    aim = gamma * GAIN[20]
    slope = 6e-3 / aim
    vofs_aim = VREF * RATIO[300]
    vsense_25 = (vofs_aim * (1 + aim) - 0.710) / aim
    temps = np.asarray(temps, float)
    vsense = vsense_25 - slope * (temps - 25)
    if curvature:
        vsense = vsense - slope * (np.interp(temps, BOW_TEMPS, bow(BOW_TEMPS)) - np.interp(25, BOW_TEMPS, bow(BOW_TEMPS)))
    vofs = VREF * RATIO[ofs]
    return vofs * (1 + gain) - gain * vsense


def vsense_25(gamma=1.0):
    """VSENSE at 25 C of the sensor that offset code 300 and gain code 20 trim exactly."""
    aim = gamma * GAIN[20]
    return (VREF * RATIO[300] * (1 + aim) - 0.710) / aim


# The monitor table of the tests: the slope per unit of the gain table falls by 30 % per volt of
# VSENSE and is exact at the sensor's own VSENSE, 6 mV/C over the gain of code 20.
UNIT_SLOPE = 6e-3 / GAIN[20]
MONITOR_VSENSE = np.round(np.arange(1.0, 1.5001, 0.05), 3)


def monitor_slope(vsense):
    return UNIT_SLOPE * (1 - 0.3 * (np.asarray(vsense, float) - vsense_25()))


def write(name, rows, header="temp_c,vout_v,ofs_code,gain_code"):
    (HERE / name).write_text("\n".join([header, *rows]) + "\n")


def readings(low=25, high=85, **options):
    points = [(low, 256, 16), (high, 256, 16), (low, 320, 16)]
    return [f"{t},{sensor(o, g, t, **options):.7f},{o},{g}" for t, o, g in points]


def main():
    write("tables/offset_codes.csv", [f"{c},{r:.9f}" for c, r in enumerate(RATIO)], "# test table\ncode,ratio")
    write("tables/gain_codes.csv", [f"{c},{g:.9f}" for c, g in enumerate(GAIN)], "# test table\ncode,gain")
    write("tables/curvature_flat.csv", ["-20,0", "100,0"], "# test table\ntemp_c,error_c")
    write("tables/curvature_bow.csv", [f"{t},{e:.6f}" for t, e in zip(BOW_TEMPS, bow(BOW_TEMPS))], "# test table\ntemp_c,error_c")

    known = readings()
    write("sensor_known.csv", known)
    write("sensor_swapped.csv", [known[2], known[1], known[0]])
    write("sensor_low_gain.csv", readings(gamma=0.93))
    write("sensor_bow.csv", readings(curvature=True))

    # insertions off their nominal temperatures, with the die temperature that the tester logged
    off_nominal = readings(25.4, 84.7)
    write("sensor_off_nominal.csv", off_nominal)
    write("sensor_off_nominal_swapped.csv", [off_nominal[1], off_nominal[2], off_nominal[0]])
    write("sensor_bow_off_nominal.csv", readings(25.4, 84.7, curvature=True))

    write("missing_column.csv", [",".join(row.split(",")[:3]) for row in known], "temp_c,vout_v,ofs_code")
    write("missing_row.csv", known[:2])
    write("garbled_number.csv", [known[0], known[1].replace(".", ",", 1).replace(",", ";", 1), known[2]])
    write("equal_temperatures.csv", [row.replace("85,", "25,", 1) for row in known])
    write("gain_codes_differ.csv", [known[0], known[1][: known[1].rindex(",")] + ",17", known[2]])
    write("code_out_of_range.csv", [known[0], known[1], known[2].replace(",320,", ",600,")])
    write("flat_sensor.csv", [f"{t},{0.7 + 1e-4 * (t - 25):.7f},{o},16" for t, o in ((25, 256), (85, 256))] + ["25,0.7783,320,16"])
    (HERE / "not_a_table.csv").write_text("\x00\x01binary junk\n")

    # single insertion: two readings at one temperature with the measured VREF
    write("tables/monitor.csv", [f"{v:.3f},{s:.9f}" for v, s in zip(MONITOR_VSENSE, monitor_slope(MONITOR_VSENSE))],
          "# test table\nvsense_v,unit_slope_v_per_c")
    single = [f"{row},{VREF}" for row in (known[0], known[2])]
    header = "temp_c,vout_v,ofs_code,gain_code,vref_v"
    write("single_known.csv", single, header)
    write("single_swapped.csv", single[::-1], header)
    write("single_off_nominal.csv", [f"{row},{VREF}" for row in (off_nominal[0], off_nominal[2])], header)
    write("single_no_vref.csv", [known[0], known[2]])
    write("single_vref_differs.csv", [single[0], single[1].replace(f",{VREF}", ",1.21")], header)
    write("single_garbled_vref.csv", [single[0], single[1].replace(f",{VREF}", ",1.2x")], header)
    write("single_same_codes.csv", [single[0], single[0]], header)
    write("single_gain_differs.csv", [single[0], single[1].replace(",320,16,", ",320,17,")], header)
    write("single_far_from_25.csv", [row.replace("25,", "60,", 1) for row in single], header)
    write("single_one_row.csv", single[:1], header)


if __name__ == "__main__":
    main()
