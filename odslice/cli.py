"""odslice command line: a thin layer over the flow stages.

Exit codes: 0 done and clean; 1 a verification failed (DRC, LVS, function, timing; the report path is printed);
2 a usage or environment error: one line on stderr saying what is wrong and what to do (never a traceback;
ODSLICE_DEBUG=1 shows one for a bug)."""
import argparse
import os
import sys
import traceback

from .errors import OdsliceError

CORNER_HELP = 'tt_27 (typ, 3.3 V, 27 C), ss_125 (slow, 3.0 V, 125 C), ff_m40 (fast, 3.6 V, -40 C), ' \
              'ss_150 (slow, 150 C, informative)'
JOBS_HELP = 'parallel processes (default: one per CPU this process may use)'


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, exit 2
        raise OdsliceError(f'{self.prog}: {message} (see {self.prog} --help)')


def _jobs(text):
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f'--jobs {text}: give a whole number') from None
    if n < 0:
        raise argparse.ArgumentTypeError(f'--jobs {n}: give a positive number (0: one per CPU)')
    return n


def _temps(text):
    try:
        temps = [float(t) for t in text.split(',') if t.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f'--temps {text}: give temperatures in C separated by commas, '
                                         'e.g. --temps=-40,27,125,150') from None
    if not temps or any(t < -55 or t > 175 for t in temps):
        raise argparse.ArgumentTypeError(f'--temps {text}: give temperatures between -55 and 175 C')
    return temps


def _period(text):
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f'--period {text}: give a clock period in ns, e.g. --period 10') from None
    if not v > 0 or v > 1e6:
        raise argparse.ArgumentTypeError(f'--period {text}: give a positive clock period in ns')
    return v


def _cmd_tech(args):
    from .tech import check
    return check.main(args.tech)


def _cmd_build(args):
    from . import build
    if not args.cells and not args.all:
        raise OdsliceError('name the cells to build, or give --all')
    return build.main(args.cells, all_cells=args.all, jobs=args.jobs)


def _cmd_drc(args):
    from .verify import cells
    return cells.drc_main(args.cells, jobs=args.jobs)


def _cmd_lvs(args):
    from .verify import cells
    return cells.lvs_main(args.cells, all_cells=args.all, jobs=args.jobs)


def _cmd_char(args):
    from .char import characterize
    return characterize.main(args.corner or ['tt_27'], jobs=args.jobs, outdir=args.out)


def _cmd_sweep(args):
    from .char import sweep
    return sweep.sweep_main(args.cell, args.temps, jobs=args.jobs)


def _cmd_block(args):
    from .block import flow
    return flow.main(args.design, top=args.top, period=args.period, out=args.out, jobs=args.jobs)


def _cmd_orfs_platform(args):
    from .views import orfs
    return orfs.main(args.out)


def _cmd_orfs_run(args):
    from .block import orfs
    return orfs.main(args.design, platform=args.platform, out=args.out, top=args.top, period=args.period,
                     jobs=args.jobs)


def build_parser():
    p = _Parser(prog='odslice', description='odslice: 3.3 V (sg13_hv) cells for IHP SG13G2 at pad pitch. '
                'Exit 0: done and clean; 1: a check failed (report path printed); 2: usage or environment error.')
    sub = p.add_subparsers(dest='command', required=True, parser_class=_Parser)
    t = sub.add_parser('tech', help='our tech-file rules against the kit rule JSON, by rule name')
    t.add_argument('what', choices=['check'], help='check: compare every rule; print the template numbers')
    t.add_argument('--tech', help='a tech file to check instead of odslice/tech/sg13g2_tech.py')
    t.set_defaults(func=_cmd_tech)
    b = sub.add_parser('build', help='generate cell layouts into build/gds, each checked with the kit DRC and LVS',
                       description='Draws each cell (lclayout first, klayout.db where its layout is rejected) and '
                       'checks it in its context row. Exit 1 if a cell cannot be made clean.')
    b.add_argument('cells', nargs='*', help='cell names (see odslice/library/catalog.py)')
    b.add_argument('--all', action='store_true', help='every catalog cell')
    b.add_argument('--jobs', type=_jobs, default=0, help=JOBS_HELP)
    b.set_defaults(func=_cmd_build)
    d = sub.add_parser('drc', help='kit DRC (run_drc.py, every rule set) of cells in context and the abutment array',
                       description='Every cell (or the named ones) between TAPs, plus the abutment array; exit 1 on '
                       'any item, with the run folder printed. Needs `odslice build` first.')
    d.add_argument('cells', nargs='*', help='cell names (default: every cell)')
    d.add_argument('--batch', action='store_true', help='every cell plus the abutment array (the default)')
    d.add_argument('--jobs', type=_jobs, default=0, help=JOBS_HELP)
    d.set_defaults(func=_cmd_drc)
    lv = sub.add_parser('lvs', help='kit KLayout LVS of cells in context against the hand CDL')
    lv.add_argument('cells', nargs='*', help='cell names (default: every cell)')
    lv.add_argument('--all', action='store_true', help='every catalog cell (the default)')
    lv.add_argument('--jobs', type=_jobs, default=0, help=JOBS_HELP)
    lv.set_defaults(func=_cmd_lvs)
    c = sub.add_parser('char', help='Liberty from ngspice on the extracted netlists, per corner',
                       description='Characterizes every cell at each --corner and writes odslice_<corner>.lib into '
                       '--out (default views/). Needs the extracted netlists (make pex).')
    c.add_argument('--corner', action='append', help=f'repeatable; default tt_27. Corners: {CORNER_HELP}')
    c.add_argument('--out', default=None, help='folder for the Liberty files (default: views/, the committed ones)')
    c.add_argument('--jobs', type=_jobs, default=0, help=JOBS_HELP)
    c.set_defaults(func=_cmd_char)
    s = sub.add_parser('sweep', help='delay, slew and leakage of one cell from -40 to 150 C (tt and ss models)')
    s.add_argument('cell', help='a logic cell, e.g. NOR3_X1')
    s.add_argument('--temps', type=_temps, default=_temps('-40,27,125,150'),
                   help='temperatures in C, comma separated (default -40,27,125,150)')
    s.add_argument('--jobs', type=_jobs, default=0, help=JOBS_HELP)
    s.set_defaults(func=_cmd_sweep)
    k = sub.add_parser('block', help='RTL or a gate-level netlist to a pad-pitch strip: yosys, OpenROAD (with timing '
                       'repair), kit DRC, LVS and STA',
                       description='PATH.v (or .sv) is synthesized by yosys onto the logic cells at ss_125 when it is '
                       'RTL, or read as it is when it is a netlist of library cells; a bare NAME is the committed '
                       'blocks/NAME.v. Outputs in build/block/TOP/ (or --out). Exit 1 when the router, DRC, LVS '
                       'or timing fail (at tt_27, ss_125 or ff_m40: the worst setup or hold slack over every path '
                       'group < 0, or a max transition / capacitance violation); exit 2 when the STA output cannot be '
                       'read as a whole.')
    k.add_argument('design', help='a Verilog/SystemVerilog file, or a committed block name (demo_predrv)')
    k.add_argument('--top', help='the top module (default: the one yosys finds)')
    k.add_argument('--period', type=_period, default=None,
                   help='clock period in ns for repair_timing and STA, on the ports that clock the flip-flops '
                   '(a virtual clock for a combinational design), default 10')
    k.add_argument('--out', help='output folder (default build/block/TOP/)')
    k.add_argument('--jobs', type=_jobs, default=0, help=JOBS_HELP + ', for the sign-off checks (DRC, LVS, STA) '
                   'run side by side; OpenROAD itself always runs 4 threads, so the layout is the same everywhere')
    k.set_defaults(func=_cmd_block)
    op = sub.add_parser('orfs-platform', help='write an OpenROAD-flow-scripts platform folder from the library',
                        description='config.mk (files, site, tie/fill/tap cells, dont_use), tapcell.tcl, pdn.tcl, '
                        'make_tracks.tcl, LEF, Liberty (tt_27 typ, ss_125 slow, ff_m40 fast), the cells\' GDS and the '
                        'KLayout technology, from views/ and build/gds. Use it with make -f $FLOW_HOME/Makefile '
                        'PLATFORM_DIR=DIR DESIGN_CONFIG=... ; sign off with `odslice orfs-run`.')
    op.add_argument('--out', help='platform folder (default build/orfs/platform)')
    op.set_defaults(func=_cmd_orfs_platform)
    orr = sub.add_parser('orfs-run', help='a design through ORFS on the odslice platform to a final GDS, then the '
                         'kit DRC and LVS of that GDS and STA of its final ODB',
                         description='Sizes the pad-pitch strip as `odslice block` does, writes an ORFS design config, '
                         'runs make (WORK_HOME under --out) to 6_final.gds, then the kit DRC (every rule set) and '
                         'LVS (deep) on it, and OpenSTA on 6_final.odb with its last SDC at tt_27, ss_125 and ff_m40, '
                         'judged as `odslice block` judges it. Exit 1 when DRC, LVS or timing fail (report printed).')
    orr.add_argument('design', help='a Verilog/SystemVerilog file (RTL or a netlist of library cells)')
    orr.add_argument('--platform', help='an ORFS platform folder (default: write build/orfs/platform)')
    orr.add_argument('--top', help='the top module (default: the one yosys finds)')
    orr.add_argument('--period', type=_period, default=None, help='clock period in ns (on the ports that clock the '
                     'flip-flops, or a virtual clock), default 10')
    orr.add_argument('--out', help='output folder (default build/orfs/runs/TOP/)')
    orr.add_argument('--jobs', type=_jobs, default=0, help=JOBS_HELP + ': ORFS NUM_CORES, and the kit DRC, LVS and '
                     'STA side by side')
    orr.set_defaults(func=_cmd_orfs_run)
    return p


def _glue_negative_values(argv):
    """`--temps -40,27` -> `--temps=-40,27`: argparse takes a value starting with '-' for an option."""
    out, k = [], 0
    while k < len(argv):
        a = argv[k]
        if a in ('--temps',) and k + 1 < len(argv) and argv[k + 1].startswith('-') and argv[k + 1][1:2].isdigit():
            out.append(f'{a}={argv[k + 1]}')
            k += 2
            continue
        out.append(a)
        k += 1
    return out


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        args = build_parser().parse_args(_glue_negative_values(argv))
        rc = args.func(args)
    except OdsliceError as e:
        print(f'odslice: error: {e}', file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print('odslice: interrupted; running simulations and checks were stopped', file=sys.stderr)
        return 130
    except KeyError as e:
        from .library.catalog import UnknownCell
        if isinstance(e, UnknownCell):
            print(f'odslice: error: {e}', file=sys.stderr)
            return 2
        return _internal(e)
    except OSError as e:  # e.g. build/ not writable, or a file where a folder must be
        from .paths import BUILD
        print(f'odslice: error: cannot write {e.filename or BUILD}: {e.strerror or e}; make {BUILD} a writable '
              'folder (or set ODSLICE_BUILD to one)', file=sys.stderr)
        return 2
    except Exception as e:  # noqa: BLE001 - a bug: one line, the traceback on request
        return _internal(e)
    return int(rc or 0)


def _internal(e):
    if os.environ.get('ODSLICE_DEBUG') == '1':
        traceback.print_exc()
    print(f'odslice: internal error: {type(e).__name__}: {e}; run again with ODSLICE_DEBUG=1 for the traceback '
          'and report it', file=sys.stderr)
    return 2


if __name__ == '__main__':
    sys.exit(main())
