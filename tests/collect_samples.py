import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^(pair_offset_mv_\w+|pair_gm_id_\w+)\s*=\s*(\S+)\s*$")


def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    runs, out = Path(arguments[0]), Path(arguments[1])
    logs = sorted(runs.glob("tt_27_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        print(f"no tt_27 sample logs under {runs}", file=sys.stderr)
        return 1
    lines = [f"* written by tests/collect_samples.py from the {len(logs)} tt_27 sample logs of the pair bench "
             "in signoff run signoff/puddle.toml --only spec (signoff 1.6c)"]
    for log in logs:
        sample = log.parent.name.rsplit("_", 1)[1]
        lines += [f"sample {sample} {name} = {value}" for name, value in FIGURE.findall(log.read_text())]
    out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
