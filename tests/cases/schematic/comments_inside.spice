* diff_pair with a blank line and comments inside, and XA1 continued across a comment
.subckt diff_pair da db ga gb s b
*.PININFO da:O db:O ga:I gb:I s:B b:B

XA1 da ga s b
* the continuation below belongs to XA1
+ sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
XB1 db gb s b sky130_fd_pr__nfet_01v8 L=2 W=2.6 nf=1 m=1
.ends
