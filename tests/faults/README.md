Patches that plant deliberate test bugs in a copy of the project. Each belongs to one `[[fault]]` entry of a sign-off configuration in `signoff/`, which applies it to a copy and names the row or check that must fail.
