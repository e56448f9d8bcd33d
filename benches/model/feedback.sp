luzsensetrim model: divider ratio and noise

vout out 0 0.16 ac 1
xfb out tap 0 0 feedback
