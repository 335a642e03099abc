# Flow cases

Excerpts in the form of the flow's files, written for the flow bench's figures. The route files stand for the detailed router's metrics (5_2_route.json), the report files for the final report's (6_report.json, with the slack of each corner that flow/corner_slack.tcl adds), and the SDC files for the constraints of the final report (6_1_fill.sdc).

| File | What it holds |
|---|---|
| route.json | a clean route after three iterations |
| route_shorts.json | three violations left after the last iteration |
| route_garbled.json | a file cut off in the middle |
| report.json | setup worst at slow (5.35643 ns), hold worst at fast (0.0991971 ns) |
| report_swapped.json | setup worst at fast (-0.21 ns), hold worst at slow (0.04 ns) |
| report_one_corner.json | the slow corner only |
| report_disagrees.json | a worst hold slack over all corners that neither corner gives |
| report_untimed.json | the infinite slack that OpenSTA gives where nothing is timed |
| final.sdc | the derate of 5%, early and late |
| final_no_derate.sdc | no derate |
| final_late_2pct.sdc | a late derate of 2% |
| final_cell_only.sdc | an early derate on cell delays alone |
