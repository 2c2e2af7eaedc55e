# The router's DRC report is empty when the route is clean

The first flow run of the logic left `5_route_drc.rpt` as an empty file, although the
detailed router had met 199, 5 and then 0 violations over its iterations. A reader that counts
violation blocks returns 0 for that file, and it would return 0 just as well for a report cut
short or left from another run.

## Cause

The detailed router writes its report of the final route only with what is left, so a clean
route gives a file of no bytes. The file alone can't tell a clean route from a failed write.

## Fix

The flow script counts the report's violations (each a `violation type:` line with its sources
and a bbox on a layer, every other line refused) and reads the route log's last
`Number of violations` line, which must follow a finished route (`Complete detail routing`).
The two counts must agree, or the script stops. A missing report or log stops it too.
