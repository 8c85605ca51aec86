# signoff/lyrdb_markers.py <report.lyrdb> : count a KLayout report's markers by rule; writes
# <report>.markers (one "rule x y" per marker); exit 1 on any marker
import re, sys, collections
s = open(sys.argv[1]).read()
out = []
for it in re.findall(r'<item>(.*?)</item>', s, re.S):
    cat = re.search(r'<category>\'?([^<\']*)\'?</category>', it).group(1)
    v = re.search(r'<value>[^:]*: *\(?\(?(-?[\d.]+),(-?[\d.]+)', it)
    x, y = (v.group(1), v.group(2)) if v else ("?", "?")
    out.append((cat, x, y))
open(sys.argv[1] + ".markers", "w").write("".join("%s %s %s\n" % o for o in out))
c = collections.Counter(o[0] for o in out)
print("%d markers%s" % (len(out), (": " + ", ".join("%s x%d" % kv for kv in c.most_common(6))) if out else ""))
sys.exit(1 if out else 0)
