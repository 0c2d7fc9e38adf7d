import os
import shutil
import signal
import subprocess
from pathlib import Path


class OpenroadError(Exception):
    pass


def openroad_path():
    path = shutil.which("openroad")
    if path is None:
        raise OpenroadError("openroad is not on PATH")
    return path


def run_script(script, folder, environment, guard):
    """Exit code and log text of one single-threaded openroad run of a Tcl script, in folder.
    The run gets its own process group, so a time-out ends whatever it started."""
    openroad = openroad_path()
    if not Path(script).is_file():
        raise OpenroadError(f"{script} not found")
    command = [openroad, "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)]
    with open(Path(folder) / "openroad.log", "w+") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=guard)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            raise OpenroadError(f"openroad did not end within {guard} s") from None
        log.seek(0)
        return code, log.read()
