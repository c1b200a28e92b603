import os
import sys
import time

from zamtic import measure, model

# where the code found at the run's own supply and temperature is then judged
COLD_VDD = 1.62
COLD_TEMP = 0


def read_search(path):
    code, ready, supply = measure.read_records(path, "search", 3)[0]
    if ready < 0.5:
        raise measure.MeasureError(f"{path}: ready is low at the end of the search run")
    if code != int(code) or not 0 <= code <= 15:
        raise measure.MeasureError(f"{path}: {code} is not a common-mode code")
    return int(code), supply


def read_headroom(path, supply):
    headroom, headroom_sample, difference, read_supply = measure.read_records(path, "headroom", 4)[0]
    if abs(read_supply - supply) > 1e-3:
        raise measure.MeasureError(f"{path}: the run's supply is {read_supply} V, not {supply} V")
    # full scale up must leave outp the higher output
    if difference <= 0:
        raise measure.MeasureError(f"{path}: the full-scale output difference is {difference} V, not positive")
    return headroom, headroom_sample


def main():
    setting = model.Setting(os.environ)
    clock = model.Clock()
    start = time.monotonic()
    excitation = f".param excitation={setting.excitation}"

    deck = model.write_deck(setting, "benches/hotcold/search.sp", "search", [excitation])
    model.simulate(setting, clock, deck, "search")
    code, hot_supply = read_search(setting.folder / "search.txt")

    cold = [excitation, f".temp {COLD_TEMP}", f".param vdd={COLD_VDD}", f".param cm_code={code}"]
    deck = model.write_deck(setting, "benches/hotcold/headroom.sp", "headroom", cold)
    model.simulate(setting, clock, deck, "headroom")
    headroom, headroom_sample = read_headroom(setting.folder / "headroom.txt", COLD_VDD)

    print(f"search_vdd_v = {hot_supply:.4f}")
    print(f"search_code = {code}")
    print(f"cold_headroom_v = {headroom:.5f}")
    print(f"cold_headroom_sample_v = {headroom_sample:.5f}")
    print(f"analysis_s = {time.monotonic() - start:.2f}")
    print(f"cpu_s = {sum(clock.cpu.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"hotcold: {error}")
