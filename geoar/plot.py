# ==============================================================================
# plot.py   Small line charts as PNG
# ==============================================================================
# matplotlib draws the chart where it is installed. Elsewhere the chart is
# written as ImageMagick drawing commands (MVG) and rendered by magick, which
# needs no Python package.

import math
import pathlib
import shutil
import subprocess

WIDTH, HEIGHT = 640, 400
MARGIN_LEFT, MARGIN_RIGHT, MARGIN_TOP, MARGIN_BOTTOM = 64, 16, 30, 48
COLOURS = ("#1f4e9a", "#c03030", "#2a8a3a", "#808080")


class PlotError(RuntimeError):
    pass


class Chart:
    """Lines and markers on linear or logarithmic x, linear y."""

    def __init__(self, title, xlabel, ylabel, xlim, ylim, log_x=False):
        self.title, self.xlabel, self.ylabel = title, xlabel, ylabel
        self.xlim, self.ylim, self.log_x = xlim, ylim, log_x
        self.series = []

    def line(self, x, y, label=None, dashed=False, markers=False):
        self.series.append((list(x), list(y), label, dashed, markers))

    def save(self, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        try:
            import matplotlib
        except ImportError:
            self.save_magick(path)
        else:
            matplotlib.use("Agg")
            self.save_matplotlib(path)

    # --------------------------------------------------------------------------
    # matplotlib
    # --------------------------------------------------------------------------

    def save_matplotlib(self, path):
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(WIDTH / 100, HEIGHT / 100), dpi=100)
        for index, (x, y, label, dashed, markers) in enumerate(self.series):
            axes.plot(x, y, "--" if dashed else "-", marker="o" if markers else None,
                      markersize=3, linewidth=1, color=COLOURS[index % len(COLOURS)], label=label)
        if self.log_x:
            axes.set_xscale("log")
        axes.set_xlim(*self.xlim)
        axes.set_ylim(*self.ylim)
        axes.set_title(self.title, fontsize=10)
        axes.set_xlabel(self.xlabel)
        axes.set_ylabel(self.ylabel)
        axes.grid(True, linewidth=0.3)
        if any(label for _, _, label, _, _ in self.series):
            axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(path)
        plt.close(figure)

    # --------------------------------------------------------------------------
    # ImageMagick
    # --------------------------------------------------------------------------

    def to_pixels(self, x, y):
        left, right = self.xlim
        if self.log_x:
            x, left, right = math.log10(x), math.log10(left), math.log10(right)
        bottom, top = self.ylim
        width = WIDTH - MARGIN_LEFT - MARGIN_RIGHT
        height = HEIGHT - MARGIN_TOP - MARGIN_BOTTOM
        u = MARGIN_LEFT + (x - left) / (right - left) * width
        v = MARGIN_TOP + (top - y) / (top - bottom) * height
        return u, v

    def ticks_x(self):
        left, right = self.xlim
        if self.log_x:
            return [10.0 ** k for k in range(math.ceil(math.log10(left)), math.floor(math.log10(right)) + 1)]
        return ticks(left, right)

    def mvg(self):
        x0, y0 = self.to_pixels(self.xlim[0], self.ylim[0])
        x1, y1 = self.to_pixels(self.xlim[1], self.ylim[1])
        lines = ["viewbox 0 0 %d %d" % (WIDTH, HEIGHT), "font DejaVu-Sans", "font-size 11",
                 "stroke-width 1"]

        # grid and ticks
        lines += ["fill none", "stroke #dddddd"]
        labels = []
        for value in self.ticks_x():
            u, _ = self.to_pixels(value, self.ylim[0])
            lines.append("line %.1f,%.1f %.1f,%.1f" % (u, y0, u, y1))
            labels.append((u, y0 + 14, "middle", number(value)))
        for value in ticks(*self.ylim):
            _, v = self.to_pixels(self.xlim[0], value)
            lines.append("line %.1f,%.1f %.1f,%.1f" % (x0, v, x1, v))
            labels.append((x0 - 5, v + 4, "end", number(value)))
        lines += ["stroke #000000", "rectangle %.1f,%.1f %.1f,%.1f" % (x0, y1, x1, y0)]

        # series, clipped to the axes
        lines += ["push defs", "push clip-path \"axes\"", "push graphic-context",
                  "rectangle %.1f,%.1f %.1f,%.1f" % (x0, y1, x1, y0), "pop graphic-context",
                  "pop clip-path", "pop defs", "push graphic-context", "clip-path url(#axes)"]
        for index, (x, y, _, dashed, markers) in enumerate(self.series):
            colour = COLOURS[index % len(COLOURS)]
            points = [self.to_pixels(a, b) for a, b in zip(x, y)
                      if b is not None and math.isfinite(b) and (not self.log_x or a > 0)]
            if not points:
                continue
            lines += ["fill none", "stroke %s" % (COLOURS[3] if dashed else colour)]
            if len(points) > 1:
                lines.append("polyline " + " ".join("%.1f,%.1f" % point for point in points))
            if markers:
                lines += ["fill %s" % colour]
                lines += ["circle %.1f,%.1f %.1f,%.1f" % (u, v, u + 2.5, v) for u, v in points]
        lines.append("pop graphic-context")

        # text
        lines += ["stroke none", "fill #000000"]
        for u, v, anchor, text in labels:
            lines += ["text-anchor %s" % anchor, "text %.1f,%.1f '%s'" % (u, v, text)]
        lines += ["text-anchor middle", "font-size 12",
                  "text %.1f,%.1f '%s'" % ((x0 + x1) / 2, HEIGHT - 10, self.xlabel),
                  "text %.1f,%.1f '%s'" % ((x0 + x1) / 2, 18, self.title),
                  "push graphic-context", "translate 16,%.1f" % ((y0 + y1) / 2), "rotate -90",
                  "text 0,0 '%s'" % self.ylabel, "pop graphic-context"]
        legend = [(label, index) for index, (_, _, label, _, _) in enumerate(self.series) if label]
        lines += ["text-anchor start", "font-size 11"]
        for row, (label, index) in enumerate(legend):
            dashed = self.series[index][3]
            colour = COLOURS[3] if dashed else COLOURS[index % len(COLOURS)]
            v = y1 + 16 + 15 * row
            lines += ["stroke %s" % colour, "line %.1f,%.1f %.1f,%.1f" % (x0 + 10, v - 4, x0 + 30, v - 4),
                      "stroke none", "fill #000000", "text %.1f,%.1f '%s'" % (x0 + 36, v, label)]
        return "\n".join(lines) + "\n"

    def save_magick(self, path):
        magick = shutil.which("magick")
        if magick is None:
            raise PlotError("neither matplotlib nor ImageMagick (magick) is installed")
        drawing = path.with_suffix(".mvg")
        drawing.write_text(self.mvg())
        result = subprocess.run([magick, "mvg:%s" % drawing, "-strip", "-colors", "64",
                                 "PNG8:%s" % path],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        drawing.unlink()
        if result.returncode != 0 or not path.is_file():
            raise PlotError("magick failed on %s: %s" % (path, result.stdout.strip()))


def ticks(low, high, count=6):
    """Round steps of 1, 2 or 5 times a power of ten between low and high."""
    raw = (high - low) / count
    power = 10 ** math.floor(math.log10(raw))
    step = min((factor * power for factor in (1, 2, 5, 10) if factor * power >= raw))
    first = math.ceil(low / step) * step
    return [first + k * step for k in range(int((high - first) / step + 1e-9) + 1)]


def number(value):
    if abs(value) >= 1e6:
        return "%gM" % (value / 1e6)
    if abs(value) >= 1e3:
        return "%gk" % (value / 1e3)
    return "%g" % value
