import argparse
import os
import pathlib
import shutil
import sys
import time

from codtank import engine, kit, schematic, tables


def run_tables(arguments):
    start = time.monotonic()
    results = tables.make(keys=arguments.corner, output=arguments.output, kit=arguments.kit,
                          devices=tuple(arguments.device or tables.DEVICES), jobs=arguments.jobs,
                          force=arguments.force)
    built = sum(1 for state, _ in results.values() if state == "built")
    print(f"tables: {len(results)} corners, {built} ngspice runs, {time.monotonic() - start:.1f} s in all")

    # The stamp moves only when a table was built, so that make solves the design again
    # after a change of the tables and not after a run that reused them all.
    if arguments.stamp and (built or not arguments.stamp.is_file()):
        arguments.stamp.parent.mkdir(parents=True, exist_ok=True)
        arguments.stamp.touch()

    if arguments.plot or arguments.figures:
        for key in results:
            paths = list(tables.plot(tables.load(key, arguments.output), arguments.output / key))
            if arguments.figures and key == "tt_27":
                arguments.figures.mkdir(parents=True, exist_ok=True)
                for path in paths:
                    shutil.copy(path, arguments.figures / path.name)
                print(f"tables: tt_27 plots copied to {arguments.figures}")
        print(f"tables: plots of {len(results)} corners beside their tables in {arguments.output}")
    return 0


def run_design(arguments):
    start = time.monotonic()
    engine.run(arguments.output)
    print(f"design: {time.monotonic() - start:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="codtank")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="gm/ID, fT and intrinsic-gain tables from ngspice")
    command.add_argument("--corner", action="append", help="table corner such as tt_27 (default: every corner)")
    command.add_argument("--device", action="append", help="device model (default: sg13_lv_nmos and sg13_lv_pmos)")
    command.add_argument("--kit", default=kit.KIT)
    command.add_argument("--output", type=pathlib.Path, default=tables.OUTPUT)
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--force", action="store_true", help="rebuild cached tables")
    command.add_argument("--plot", action="store_true", help="write PNG plots beside each table")
    command.add_argument("--figures", type=pathlib.Path, help="also copy the tt plots into this folder")
    command.add_argument("--stamp", type=pathlib.Path, help="touch this file when a table was built")
    command.set_defaults(run=run_tables)

    command = commands.add_parser("design", help="solve the LNA from the tables and write the design file")
    command.add_argument("--output", type=pathlib.Path, default=engine.OUTPUT)
    command.set_defaults(run=run_design)

    schematic.register(commands)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kit.KitError, tables.TableError, engine.EngineError, schematic.SchematicError) as error:
        print(f"{arguments.command}: error: {error}", file=sys.stderr)
        return 1
