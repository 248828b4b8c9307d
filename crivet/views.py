import sys

from . import datasheet, function, liberty, netlists, project, verilog
from . import lib as characterisation

ERRORS = (characterisation.CharacterisationError, liberty.LibertyError, verilog.VerilogError, datasheet.DatasheetError,
          function.FunctionError, netlists.NetlistError, project.ProjectError)


def build(root, jobs=None, out=print):
    written = characterisation.characterise(root, jobs, out)
    typical = next(path for path in written if "_typ_" in path.name)
    target = root / "build" / "verilog" / "crivet.v"
    verilog.write(root, typical, target)
    out(f"wrote {target.relative_to(root)}")
    for path in datasheet.write_all(root, written):
        out(f"wrote {path.relative_to(root)}")


def main(jobs=None):
    try:
        build(project.find(), jobs)
    except ERRORS as error:
        print(f"crivet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"crivet: {error.filename or 'build'}: {error.strerror}", file=sys.stderr)
        return 1
    return 0
