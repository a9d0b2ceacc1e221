"""THD of the thd bench's output over its last two periods."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import run_script  # noqa: E402
from measure import emit, read_table, thd_db, tone  # noqa: E402

FREQUENCY = 2e3
PERIODS = 2


def main(folder):
    record = read_table(os.path.join(folder, "thd_out.txt"))
    amplitude = tone(record["time"], record["v(out)"], FREQUENCY, PERIODS)
    emit("out_vpp", 2 * amplitude)
    emit("thd_db", thd_db(record["time"], record["v(out)"], FREQUENCY, PERIODS))
    return 0


if __name__ == "__main__":
    run_script("thd_post", main, os.environ.get("SIGNOFF_DIR", "."))
