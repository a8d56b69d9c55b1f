import argparse
import json
import sys
from pathlib import Path

from . import BlockError, antennas
from .compare import block_figures, check_slack, compare


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stave.block")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check",
                                help="the routed STAVE block: cells, routing, antennas and timing at both corners")
    check.add_argument("--run", required=True, help="the flow's run folder (its WORK_HOME)")
    check.add_argument("--out", required=True)
    both = commands.add_parser("compare", help="reports/route_compare.md from the STAVE and kit variants")
    both.add_argument("--stave", required=True)
    both.add_argument("--kit", required=True)
    both.add_argument("--out", required=True)
    both.add_argument("--report", required=True)
    both.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        if args.command == "check":
            figures = block_figures(args.run, "stave", args.out)
            check_slack(figures)
            figures["antennas"] = antennas.run(args.run, args.out)
            antennas.check(figures["antennas"], args.run)
            Path(args.out, "figures.json").write_text(json.dumps(figures, indent=1))
            routed = figures["routing"]
            print(f"netlist_cells = {sum(figures['cells']['source'].values())}")
            print(f"first_pass_violations = {routed['first_pass_violations']}")
            print(f"passes_to_zero = {routed['passes_to_zero']}")
            print(f"wirelength_um = {routed['wirelength_um']}")
            print(f"vias = {routed['vias']}")
            print(f"antenna_net_violations = {figures['antennas']['net_violations']}")
            print(f"antenna_pin_violations = {figures['antennas']['pin_violations']}")
            for corner, found in figures["timing"].items():
                print(f"setup_slack_ns.{corner} = {found['setup_slack_ns']}")
                print(f"hold_slack_ns.{corner} = {found['hold_slack_ns']}")
        else:
            compare(args.stave, args.kit, args.out, args.report, args.jobs)
            print(f"wrote {args.report}")
    except BlockError as error:
        print(f"stave.block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
