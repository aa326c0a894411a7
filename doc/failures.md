# Design failures

Each entry names the failure as it was seen, its cause and the fix.

## Bench measures

- The first idle and starved testbenches printed no edge count. In an ngspice control block `>` redirects output, so `let high = v(ng) > 0.9` wrote a file instead of comparing. The comparisons now use `gt`.
