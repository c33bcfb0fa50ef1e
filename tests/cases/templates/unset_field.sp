flowell template {{cell}}
*@ part block
* corner {{block}}
option temp={{temp}}
