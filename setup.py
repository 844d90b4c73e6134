"""Build hook: the wheel carries the committed files odslice needs at run time (hand CDL, LEF, Liberty, cell
Verilog, the demo block) as package data under odslice/data/; odslice/paths.py finds them there when the package
is not in a source checkout. An editable install reads them in place and copies nothing."""
import shutil
from pathlib import Path

from setuptools import setup
from setuptools.command.build_py import build_py

HERE = Path(__file__).resolve().parent
DATA_FILES = ('cells/*.cdl', 'cells/drivers/*.cdl', 'views/*.lef', 'views/*.lib', 'views/*.v', 'views/*.json',
              'blocks/*.v')


class BuildPyWithData(build_py):
    def run(self):
        super().run()
        if getattr(self, 'editable_mode', False):
            return
        dest = Path(self.build_lib) / 'odslice' / 'data'
        for pattern in DATA_FILES:
            files = sorted(HERE.glob(pattern))
            if not files:
                raise SystemExit(f'setup.py: no {pattern} to package (run from the odslice checkout)')
            for f in files:
                target = dest / f.relative_to(HERE)
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(f, target)


setup(cmdclass={'build_py': BuildPyWithData})
