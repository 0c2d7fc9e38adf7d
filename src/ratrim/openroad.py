import os
import shutil
import signal
import subprocess
from pathlib import Path


class OpenroadError(Exception):
    pass


def tool_path(tool="openroad"):
    path = shutil.which(tool)
    if path is None:
        raise OpenroadError(f"{tool} is not on PATH")
    return path


def openroad_path():
    return tool_path("openroad")


def run_script(script, folder, environment, guard, tool="openroad"):
    """Exit code and log text of one single-threaded run of a Tcl script in openroad or sta,
    in folder. The run gets its own process group, so a time-out ends whatever it started."""
    binary = tool_path(tool)
    if not Path(script).is_file():
        raise OpenroadError(f"{script} not found")
    command = [binary, "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)]
    with open(Path(folder) / f"{tool}.log", "w+") as log:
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
            raise OpenroadError(f"{tool} did not end within {guard} s") from None
        log.seek(0)
        return code, log.read()
