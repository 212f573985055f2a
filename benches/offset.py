import re

import lowpass


def figures():
    _, log = lowpass.run_with_code("offset")
    values = re.findall(r"^offset_mv = (\S+)", log, flags=re.M)
    if len(values) != 1:
        raise lowpass.BenchError("the offset deck printed no single offset")
    lowpass.report("offset_mv", float(values[0]))


lowpass.main(figures)
