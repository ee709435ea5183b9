"""state's check (benches/state.sp): the woken point is in the correct state and settled
(benches/post/points.py over its last 0.6 us), and its state_end.txt is whole; then it writes
state_checked.txt, without which benches/post/states.py takes no state from the run."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import points  # noqa: E402
import states  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    f = points.read(folder, "point_state.txt", vdd)
    end = states.read_state(os.path.join(folder, "state_end.txt"))
    print(f"fslow_mhz = {f / 1e6:.6g}")
    print(f"pg_v = {end['pg']:.6g}")
    with open(os.path.join(folder, "state_checked.txt"), "w") as handle:
        handle.write("checked by benches/post/state.py\n")


if __name__ == "__main__":
    main()
