"""Build progress per cell: events from the workers, shown as bars on a terminal or as log lines."""

import threading

# a point event is sent once this many more points are done, and at the last planned point
POINT_STEP = 10
BAR_WIDTH = 20
REQUIRED = {
    "point": ("cell", "round", "done", "planned", "elapsed"),
    "round": ("cell", "round", "done", "planned", "worst", "elapsed", "active"),
    "done": ("cell", "done", "elapsed", "rounds"),
}


def rounds(state):
    count = int(state["rounds"])
    return f"{count} round{'' if count == 1 else 's'}"


class Reporter:
    """Puts a cell's progress events on a queue, which can be a multiprocessing manager queue."""

    def __init__(self, queue, cell):
        self.queue = queue
        self.cell = cell
        self.sent = 0

    def __call__(self, event):
        if isinstance(event, dict):
            event = {"cell": self.cell, **event}
        if isinstance(event, dict) and event.get("kind") == "point" and not self._due(event):
            return
        self.queue.put(event)

    def _due(self, event):
        done, planned = event.get("done"), event.get("planned")
        if not isinstance(done, (int, float)):
            return True
        # a count that went back belongs to a new session, so counting starts over
        if done < self.sent:
            self.sent = 0
        reached = isinstance(planned, (int, float)) and done >= planned > self.sent
        if done < self.sent + POINT_STEP and not reached:
            return False
        self.sent = done
        return True


class Display:
    """Consumes progress events in a thread and writes them to a stream."""

    def __init__(self, stream):
        self.stream = stream
        try:
            self.terminal = bool(stream.isatty())
        except (AttributeError, ValueError, OSError):
            self.terminal = False
        self.cells = {}
        self.drawn = 0
        self.lock = threading.Lock()
        self.queue = None
        self.thread = None

    # thread
    def start(self, queue):
        self.queue = queue
        self.thread = threading.Thread(target=self._consume, name="aldrift-progress", daemon=True)
        self.thread.start()

    def stop(self):
        """Show every event already queued, then end the thread."""
        if self.thread is None:
            return
        try:
            self.queue.put(None)
        except (OSError, EOFError):
            pass
        # a manager that died with the build leaves a thread that can never see the sentinel
        self.thread.join(timeout=10)
        self.thread = None

    def _consume(self):
        while True:
            try:
                event = self.queue.get()
            except (OSError, EOFError):
                return
            if event is None:
                return
            # a stream that fails must not stop the build
            try:
                self.show(event)
            except Exception:
                pass

    # events
    def show(self, event):
        with self.lock:
            try:
                kind = event["kind"]
                state = self._update(event)
                text = self._line(kind, state) if not self.terminal else None
            except (KeyError, TypeError, ValueError):
                self._write_plain(str(event))
                return
            if self.terminal:
                self._redraw()
            elif text:
                self._write_plain(text)

    def message(self, text):
        """A line of its own, kept above the bars on a terminal."""
        with self.lock:
            self._write_plain(text)

    def _update(self, event):
        missing = [key for key in REQUIRED[event["kind"]] if key not in event]
        if missing:
            raise KeyError(missing[0])
        cell = str(event["cell"])
        state = dict(self.cells.get(cell, {"arcs": 0, "worst": None, "finished": False}))
        state.update(event)
        state["cell"] = cell
        if event["kind"] == "round":
            state["arcs"] = max(state["arcs"], int(event["active"]))
        if event["kind"] == "done":
            state["finished"] = True
        # check every value can be formatted before the state is kept
        self._bar(state)
        self.cells[cell] = state
        return state

    # log form
    def _line(self, kind, state):
        if kind == "round":
            if state["worst"] is None:
                worst = "no validation yet"
            else:
                worst = f"worst validation {float(state['worst']):.2f} of the limit"
            return (f"{state['cell']} round {state['round']}: {state['done']}/{state['planned']} points, {worst}, "
                    f"{state['active']} of {state['arcs']} arcs training, {float(state['elapsed']):.0f} s")
        if kind == "done":
            return f"{state['cell']} done: {state['done']} points in {rounds(state)}, {float(state['elapsed']):.0f} s"
        return None

    # terminal form
    def _bar(self, state):
        done = int(state["done"])
        planned = int(state.get("planned") or 0)
        if state["finished"]:
            filled = BAR_WIDTH
        else:
            filled = min(BAR_WIDTH, max(0, BAR_WIDTH * done // planned)) if planned > 0 else 0
        bar = "#" * filled + "-" * (BAR_WIDTH - filled)
        counts = f"{done}/{planned}" if planned else f"{done}"
        if state["finished"]:
            stage = f"{rounds(state)}  done"
        else:
            stage = f"round {state.get('round', '-')}"
            if state["worst"] is None:
                stage += "  no fit yet"
            else:
                stage += f"  worst {float(state['worst']):.2f} of limit"
        return f"[{bar}]  {counts:>11} pts  {stage}  {float(state['elapsed']):.0f} s"

    def _redraw(self):
        width = max(len(cell) for cell in self.cells)
        text = self._clear()
        for cell, state in self.cells.items():
            text += f"{cell:<{width}}  {self._bar(state)}\n"
        self.stream.write(text)
        self.stream.flush()
        self.drawn = len(self.cells)

    def _clear(self):
        # back to the first bar and clear to the end of the screen
        return f"\x1b[{self.drawn}F\x1b[J" if self.drawn else ""

    def _write_plain(self, text):
        if not self.terminal:
            self.stream.write(text + "\n")
            self.stream.flush()
            return
        self.stream.write(self._clear() + text + "\n")
        self.drawn = 0
        if self.cells:
            self._redraw()
        else:
            self.stream.flush()
