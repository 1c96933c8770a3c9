* qdiv estimated wire loads
* Inner nets of the divider at 2 fF a local net, for the configurations that still simulate its
* schematic. make layout inserts them into a copy of the subcircuit, build/layout/qdiv_wired.sp.
xwmp mp vss cparasitic c=2f
xwmn mn vss cparasitic c=2f
xwsp sp vss cparasitic c=2f
xwsn sn vss cparasitic c=2f
xwmtrack mtrack vss cparasitic c=2f
xwmhold mhold vss cparasitic c=2f
xwstrack strack vss cparasitic c=2f
xwshold shold vss cparasitic c=2f
xwmtail mtail vss cparasitic c=2f
xwstail stail vss cparasitic c=2f
xwitail itail vss cparasitic c=2f
xwqtail qtail vss cparasitic c=2f
xwtip0 tip0 vss cparasitic c=2f
xwtip1 tip1 vss cparasitic c=2f
xwtip2 tip2 vss cparasitic c=2f
xwtin0 tin0 vss cparasitic c=2f
xwtin1 tin1 vss cparasitic c=2f
xwtin2 tin2 vss cparasitic c=2f
xwtqp0 tqp0 vss cparasitic c=2f
xwtqp1 tqp1 vss cparasitic c=2f
xwtqp2 tqp2 vss cparasitic c=2f
xwtqp3 tqp3 vss cparasitic c=10f
xwtqn0 tqn0 vss cparasitic c=2f
xwtqn1 tqn1 vss cparasitic c=2f
xwtqn2 tqn2 vss cparasitic c=2f
xwtiph tiph vss cparasitic c=2f
xwtinh tinh vss cparasitic c=2f
xwtqph tqph vss cparasitic c=2f
xwtqnh tqnh vss cparasitic c=2f
xwpdb pdb vss cparasitic c=2f
xwen en vss cparasitic c=2f
xwenb enb vss cparasitic c=5f
