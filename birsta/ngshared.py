"""ngspice as a shared library, so that a run can halt, take a decision and go on."""

import ctypes
import ctypes.util
import re
from pathlib import Path


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines of the log that make a run worthless
FATAL = re.compile(r"(?i)^(stderr )?(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|could not find a valid modelname|no such command")


# a counter line of rusage, 'Transient iterations = 17404'
COUNTER = re.compile(r"^([A-Za-z][A-Za-z ]*[a-z]) = ([0-9.eE+-]+)\s*$")


class Session:
    """One libngspice instance. Only one can exist in a process, because the library keeps global state."""

    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"libngspice can't be loaded: {error}") from None
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.log_path = Path(log_path)
        self.lines = []
        self.exited = None
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self.library.ngSpice_Init(*self._callbacks, None, None, None, None)

    def start_up(self, path):
        """Run a .spiceinit file's commands: the shared library doesn't read one by itself."""
        path = Path(path)
        if not path.is_file():
            raise SimulationError(f"no start-up file {path}")
        for line in path.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def _print(self, text, _identity, _user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = status
        return 0

    def command(self, text):
        mark = len(self.lines)
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited is not None:
            self.flush()
            raise SimulationError(f"ngspice refused '{text}'; see {self.log_path}")
        bad = [line for line in self.lines[mark:] if FATAL.search(line.removeprefix("stdout ").strip())]
        if bad:
            self.flush()
            raise SimulationError(f"ngspice failed on '{text}': {bad[0].strip()}; see {self.log_path}")

    def flush(self):
        self.log_path.write_text("\n".join(self.lines) + "\n")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector {name}")
        found = info.contents
        if not found.real:
            raise SimulationError(f"vector {name} is not real")
        return [found.real[index] for index in range(found.length)]

    def run_until(self, seconds):
        """Run (or resume) the transient until simulated time passes seconds."""
        self.command("delete all")
        self.command(f"stop when time > {seconds:.6e}")
        self.command("resume" if getattr(self, "_started", False) else "run")
        self._started = True
        reached = self.vector("time")[-1]
        if reached < seconds * 0.999:
            raise SimulationError(f"the transient ended at {reached:.4g} s, before {seconds:.4g} s")

    def finish(self):
        self.command("delete all")
        self.command("resume")
        self.flush()

    def counters(self):
        """ngspice's counters of the run so far (rusage all), by name."""
        mark = len(self.lines)
        self.command("rusage all")
        self.flush()
        found = {}
        for line in self.lines[mark:]:
            match = COUNTER.match(line.removeprefix("stdout ").strip())
            if match:
                found[match.group(1)] = float(match.group(2))
        for name in ("Transient iterations", "Accepted timepoints", "Rejected timepoints"):
            if name not in found:
                raise SimulationError(f"rusage printed no '{name}'; see {self.log_path}")
        return found
